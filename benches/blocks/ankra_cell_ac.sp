* ankra_cell AC bench: bias, capacitances and L_C sizing at tt, 27 C

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../build/ankra_cell.spice
.include ../../../spice/ankra_ind.spice

.param vg_bias=0.56 vcas_bias=0.95 l_c=0.45n vdrain=1.05

* BENCH BIAS
vbias gate_bias 0 dc {vg_bias}
vcas vcas 0 dc {vcas_bias}
vdd vdd 0 dc {vdrain}

* COPY A: TRANSFER AND C_IN AT G
* A 50 ohm line presents 25 ohm to a cell at G and at D.
vsrca srca gate_bias dc 0 ac 1
rsa srca ga 25
xcella ga da xaa xba vcas 0 ankra_cell
xlca xaa xba ankra_ind L={max(l_c,1p)}
vmeasa vdd fa 0
lfa fa da 1m
rla da la 25
cla la 0 1

* COPY B: C_I,CG AND CG INPUT CONDUCTANCE, XA TO XB BY 1 H
rsb gate_bias gb 25
xcellb gb db xab xbb vcas 0 ankra_cell
lsepb xab xbb 1
iinb 0 xbb dc 0 ac 1
vmeasb vdd fb 0
lfb fb db 1m
rlb db lb 25
clb lb 0 1

* COPY C: C_O,CS, XA TO XB BY 1 H
rsc gate_bias gc 25
xcellc gc dc xac xbc vcas 0 ankra_cell
lsepc xac xbc 1
iinc 0 xac dc 0 ac 1
vmeasc vdd fc 0
lfc fc dc 1m
rlc dc lc 25
clc lc 0 1

* COPY D: C_OUT AT D
rsd gate_bias gd 25
xcelld gd dd xad xbd vcas 0 ankra_cell
xlcd xad xbd ankra_ind L={max(l_c,1p)}
iind 0 dd dc 0 ac 1
vmeasd vdd fd 0
lfd fd dd 1m
rld dd ld 25
cld ld 0 1

* COPY E: RCAS AND CCAS ALONE
* Sizes must equal those in xschem/ankra_cell.sch.
xrcase er 0 0 rppd w=1e-6 l=1.65e-6 b=0
vrcase er 0 dc 1
xccase ec 0 0 cap_rfcmim w=31.5e-6 l=31.5e-6 wfeed=5e-6
vccase ec 0 dc 0 ac 1

.control
set num_threads=1
set fail = 0

* BIAS AND SMALL-SIGNAL FIGURES, PER MODE
* VCAS follows VGS(CG) + Vdsat(CS) + 0.1 V (the model's vdss) by four fixed
* passes, found with L_C = 0.45 nH and kept through the sweep.
foreach mode 1 0
  if $mode = 1
    set mode_name = hg
    let i_target = 4.0m
  else
    set mode_name = lp
    let i_target = 2.1m
  end
  alterparam vcas_bias=0.95
  alterparam l_c=0.45n
  reset
  let pass_count = 0
  while pass_count < 4
    dc vbias 0.40 0.80 2m
    * VG at the target current, interpolated
    let idc = i(vmeasa)
    let vg_sweep = v(gate_bias)
    let point_number = vector(length(idc))
    let i1 = vecmin(point_number + 1e6*(idc le i_target))
    let vg_found = vg_sweep[i1-1] + (vg_sweep[i1] - vg_sweep[i1-1])*(i_target - idc[i1-1])/(idc[i1] - idc[i1-1])
    set vg_text = "$&vg_found"
    alterparam vg_bias=$vg_text
    reset
    op
    let vcas_next = v(vcas) - v(xaa) + @n.xcella.xmcs1.nsg13_lv_nmos[vdss] + 0.1
    set vcas_text = "$&vcas_next"
    if pass_count < 3
      alterparam vcas_bias=$vcas_text
      reset
    end
    let pass_count = pass_count + 1
  end
  * current check at the final VG and VCAS
  let i_error = abs(i(vmeasa)/i_target - 1)
  if i_error > 0.005
    echo "ankra_cell_ac: bias for $mode_name missed its current: $&i(vmeasa) A"
    set fail = 1
  end
  set vg_{$mode_name} = "$vg_text"
  set vcas_{$mode_name} = "$&v(vcas)"
  let i_ma = i(vmeasa)*1e3
  let gm_cs = 0
  let gm_cg = 0
  let gmb_cg = 0
  let gds_cs = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let gm_cs = gm_cs + @n.xcella.xmcs{$k}.nsg13_lv_nmos[gm]
    let gds_cs = gds_cs + @n.xcella.xmcs{$k}.nsg13_lv_nmos[gds]
    let gm_cg = gm_cg + @n.xcella.xmcg{$k}.nsg13_lv_nmos[gm]
    let gmb_cg = gmb_cg + @n.xcella.xmcg{$k}.nsg13_lv_nmos[gmb]
  end
  let vgs_cs = v(ga)
  let vgs_cg = v(vcas) - v(xba)
  let vdsat_cs = @n.xcella.xmcs1.nsg13_lv_nmos[vdss]
  let vdsat_cg = @n.xcella.xmcg1.nsg13_lv_nmos[vdss]
  let v_xa = v(xaa)
  let v_xb = v(xba)
  let vd = v(da)
  let vcas_v = v(vcas)
  let gm_cs_ms = gm_cs*1e3
  let gm_cg_ms = gm_cg*1e3
  let gmb_cg_ms = gmb_cg*1e3
  let gds_cs_ms = gds_cs*1e3
  echo "id_{$mode_name}_ma = $&i_ma"
  echo "vgs_{$mode_name}_v = $&vgs_cs"
  echo "vgs_cg_{$mode_name}_v = $&vgs_cg"
  echo "vdsat_cs_{$mode_name}_v = $&vdsat_cs"
  echo "vdsat_cg_{$mode_name}_v = $&vdsat_cg"
  echo "v_xa_{$mode_name}_v = $&v_xa"
  echo "v_xb_{$mode_name}_v = $&v_xb"
  echo "vcas_{$mode_name}_v = $&vcas_v"
  echo "v_d_{$mode_name}_v = $&vd"
  echo "gm_cs_{$mode_name}_ms = $&gm_cs_ms"
  echo "gds_cs_{$mode_name}_ms = $&gds_cs_ms"
  echo "gm_cg_{$mode_name}_ms = $&gm_cg_ms"
  echo "gmb_cg_{$mode_name}_ms = $&gmb_cg_ms"
  set gm_cg_text = "$&gm_cg"
  ac lin 1 5g 5g
  let gm_cg = $gm_cg_text
  let omega5 = 2*pi*5e9
  let y_xb = 1/v(xbb)
  let y_xa = 1/v(xac)
  let c_i_cg = imag(y_xb)/omega5
  let c_o_cs = imag(y_xa)/omega5
  let gin_cg_ms = real(y_xb)*1e3
  * Capacitances are read at 5 GHz because below about 2 GHz RCAS into CCAS
  * still lets the CG gates move and bends Im(Y) at XB.
  * maximally flat L_C
  let lc_maxflat = sqrt(2)*(c_i_cg + c_o_cs)/(gm_cg^2)
  let lc_maxflat_gin = sqrt(2)*(c_i_cg + c_o_cs)/(real(y_xb)^2)
  let c_i_cg_ff = c_i_cg*1e15
  let c_o_cs_ff = c_o_cs*1e15
  let lc_maxflat_nh = lc_maxflat*1e9
  let lc_maxflat_gin_nh = lc_maxflat_gin*1e9
  echo "c_i_cg_{$mode_name}_ff = $&c_i_cg_ff"
  echo "c_o_cs_{$mode_name}_ff = $&c_o_cs_ff"
  echo "g_in_cg_{$mode_name}_ms = $&gin_cg_ms"
  echo "lc_maxflat_{$mode_name}_nh = $&lc_maxflat_nh"
  echo "lc_maxflat_gin_{$mode_name}_nh = $&lc_maxflat_gin_nh"
end

* L_C SWEEP, BOTH MODES
echo "L_C sweep: lc_nh, then per mode: h0_db peak_db dev10_db bw_ghz"
set best_hg_l = -1
set best_hg_bw = 0
set best_lp_l = -1
set best_lp_bw = 0
set best_l = -1
set best_bw = 0
set grid_text = 0
let grid_point = $grid_text
while grid_point < 31
  let l_c_grid = grid_point*1.5n/30
  set l_c_text = "$&l_c_grid"
  set row = ""
  foreach mode 1 0
    if $mode = 1
      set mode_name = hg
      alterparam vg_bias=$vg_hg
      alterparam vcas_bias=$vcas_hg
    else
      set mode_name = lp
      alterparam vg_bias=$vg_lp
      alterparam vcas_bias=$vcas_lp
    end
    alterparam l_c=$l_c_text
    reset
    ac dec 100 100meg 40g
    let gain_db = db(v(da)/v(ga))
    let freq = real(frequency)
    let h0 = gain_db[0]
    let pk = vecmax(gain_db) - h0
    let below_10g = freq le 10e9
    let dev10 = vecmax(abs(gain_db - h0)*below_10g)
    * -1 dB bandwidth, 40 GHz when none
    let bw = freq[length(freq)-1]
    if vecmin(gain_db) < h0 - 1
      let point_number = vector(length(gain_db))
      let i1 = vecmin(point_number + 1e6*(gain_db ge h0 - 1))
      let x0 = log10(freq[i1-1])
      let x1 = log10(freq[i1])
      let y0 = gain_db[i1-1] - h0 + 1
      let y1 = gain_db[i1] - h0 + 1
      let bw = 10^(x0 + (x1 - x0)*y0/(y0 - y1))
    end
    let bw_ghz = bw/1e9
    set pk_{$mode_name} = "$&pk"
    set bw_{$mode_name} = "$&bw_ghz"
    set row = "$row   $&h0 $&pk $&dev10 $&bw_ghz"
  end
  let l_c_nh = $l_c_text*1e9
  echo "lc_nh $&l_c_nh $row"
  let peak_hg_db = $pk_hg
  let peak_lp_db = $pk_lp
  let bw_hg_ghz = $bw_hg
  let bw_lp_ghz = $bw_lp
  let best_bw_hg_value = $best_hg_bw
  let best_bw_lp_value = $best_lp_bw
  let best_bw_value = $best_bw
  if peak_hg_db <= 0.2
    if bw_hg_ghz > best_bw_hg_value
      set best_hg_l = "$&l_c_nh"
      set best_hg_bw = "$&bw_hg_ghz"
    end
  end
  if peak_lp_db <= 0.2
    if bw_lp_ghz > best_bw_lp_value
      set best_lp_l = "$&l_c_nh"
      set best_lp_bw = "$&bw_lp_ghz"
    end
  end
  let bw_least = bw_hg_ghz
  if bw_lp_ghz < bw_hg_ghz
    let bw_least = bw_lp_ghz
  end
  if peak_hg_db <= 0.2
    if peak_lp_db <= 0.2
      if bw_least > best_bw_value
        set best_l = "$&l_c_nh"
        set best_bw = "$&bw_least"
      end
    end
  end
  let grid_point = $grid_text + 1
  set grid_text = "$&grid_point"
end

echo "lc_tuned_hg_nh = $best_hg_l"
echo "bw_1db_tuned_hg_ghz = $best_hg_bw"
echo "lc_tuned_lp_nh = $best_lp_l"
echo "bw_1db_tuned_lp_ghz = $best_lp_bw"
echo "lc_tuned_nh = $best_l"
let lc_best = $best_l
if lc_best < 0
  echo "ankra_cell_ac: no L_C on the grid keeps peaking <= 0.2 dB in both modes"
  set fail = 1
end

* THE CHOSEN L_C, BOTH MODES
foreach mode 1 0
  if $mode = 1
    set mode_name = hg
    alterparam vg_bias=$vg_hg
    alterparam vcas_bias=$vcas_hg
  else
    set mode_name = lp
    alterparam vg_bias=$vg_lp
    alterparam vcas_bias=$vcas_lp
  end
  alterparam l_c={$best_l}n
  reset
  ac dec 100 100meg 40g
  let gain_db = db(v(da)/v(ga))
  let freq = real(frequency)
  let h0 = gain_db[0]
  let pk = vecmax(gain_db) - h0
  let below_10g = freq le 10e9
  let dev10 = vecmax(abs(gain_db - h0)*below_10g)
  let gain_src_db = db(v(da)/v(srca))
  let dev10_src = vecmax(abs(gain_src_db - gain_src_db[0])*below_10g)
  let below_7g = freq le 7e9
  let dev7 = vecmax(abs(gain_db - h0)*below_7g)
  echo "h0_{$mode_name}_db = $&h0"
  echo "peak_{$mode_name}_db = $&pk"
  echo "dev7_{$mode_name}_db = $&dev7"
  echo "dev10_{$mode_name}_db = $&dev10"
  echo "dev10_src_{$mode_name}_db = $&dev10_src"
  ac lin 1 5g 5g
  let omega5 = 2*pi*5e9
  let yg = (v(srca) - v(ga))/25/v(ga)
  let yd = 1/v(dd)
  let c_in = imag(yg)/omega5*1e15
  let c_out = imag(yd)/omega5*1e15
  let g_in = real(yg)*1e3
  let g_out = (real(yd) - 1/25)*1e3
  echo "c_in_g_{$mode_name}_ff = $&c_in"
  echo "c_out_d_{$mode_name}_ff = $&c_out"
  echo "g_in_g_{$mode_name}_ms = $&g_in"
  echo "g_out_d_{$mode_name}_ms = $&g_out"
  ac lin 1 1g 1g
  let omega1 = 2*pi*1e9
  let yg = (v(srca) - v(ga))/25/v(ga)
  let yd = 1/v(dd)
  let c_in = imag(yg)/omega1*1e15
  let c_out = imag(yd)/omega1*1e15
  echo "c_in_g_1g_{$mode_name}_ff = $&c_in"
  echo "c_out_d_1g_{$mode_name}_ff = $&c_out"
  * CG gates following their source
  ac lin 3 3.1g 20g
  let follow_pct = mag(v(xcella.vcas_loc)/v(xba))*100
  let follow_3g1 = follow_pct[0]
  let follow_20g = follow_pct[2]
  echo "cg_gate_follow_3g1_{$mode_name}_pct = $&follow_3g1"
  echo "cg_gate_follow_20g_{$mode_name}_pct = $&follow_20g"
end

* RCAS AND CCAS
op
let rcas = 1/abs(i(vrcase))
echo "r_rcas_ohm = $&rcas"
ac lin 1 100meg 100meg
let zcas = -1/i(vccase)
let ccas = -1/(imag(zcas)*2*pi*1e8)*1e12
echo "c_ccas_pf = $&ccas"
ac lin 3 3.1g 20g
let z_ccas = mag(1/i(vccase))
let z_3g1 = z_ccas[0]
let z_20g = z_ccas[2]
echo "z_ccas_3g1_ohm = $&z_3g1"
echo "z_ccas_20g_ohm = $&z_20g"
ac lin 401 10g 50g
let x_ccas = imag(-1/i(vccase))
let freq = real(frequency)
if vecmax(x_ccas) > 0
  let point_number = vector(length(x_ccas))
  let i1 = vecmin(point_number + 1e6*(x_ccas lt 0))
  let srf = (freq[i1-1] + (freq[i1] - freq[i1-1])*(0 - x_ccas[i1-1])/(x_ccas[i1] - x_ccas[i1-1]))/1e9
  echo "srf_ccas_ghz = $&srf"
else
  echo "ankra_cell_ac: CCAS shows no self-resonance below 50 GHz"
end
if $fail = 1
  echo "ankra_cell_ac: FAILED (see above)"
  quit 1
end
.endc
.end
