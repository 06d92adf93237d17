* ankra_cell AC bench: bias, capacitances and L_C sizing at tt, 27 C
*
* Both modes, 4.0 mA and 2.1 mA a cell. A 50 ohm line presents Z/2 to a
* cell, so G is driven from 25 ohm and D works into 25 ohm. Other corners
* run from a copy with the .lib lines, .temp and vdrain changed.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../build/ankra_cell.spice
.include ../../../spice/ankra_ind.spice

.param vgb=0.56 vcs=0.95 lcval=0.45n vdrain=1.05

* shared bench DC sources
vbias vgb 0 dc {vgb}
vcas vcas 0 dc {vcs}
vdd vdd 0 dc {vdrain}

* copy A: transfer and C_in at G
vsrca srca vgb dc 0 ac 1
rsa srca ga 25
xcella ga da xaa xba vcas 0 ankra_cell
xlca xaa xba ankra_ind L={max(lcval,1p)}
vmeasa vdd fa 0
lfa fa da 1m
rla da la 25
cla la 0 1

* copy B: C_i,cg and the CG's input conductance, XA tied to XB by 1 H
rsb vgb gb 25
xcellb gb db xab xbb vcas 0 ankra_cell
lsepb xab xbb 1
iinb 0 xbb dc 0 ac 1
vmeasb vdd fb 0
lfb fb db 1m
rlb db lb 25
clb lb 0 1

* copy C: C_o,cs, XA tied to XB by 1 H
rsc vgb gc 25
xcellc gc dc xac xbc vcas 0 ankra_cell
lsepc xac xbc 1
iinc 0 xac dc 0 ac 1
vmeasc vdd fc 0
lfc fc dc 1m
rlc dc lc 25
clc lc 0 1

* copy D: C_out at D
rsd vgb gd 25
xcelld gd dd xad xbd vcas 0 ankra_cell
xlcd xad xbd ankra_ind L={max(lcval,1p)}
iind 0 dd dc 0 ac 1
vmeasd vdd fd 0
lfd fd dd 1m
rld dd ld 25
cld ld 0 1

* copy E: the cell's two passives alone, at the sizes of RCAS and CCAS in
* xschem/ankra_cell.sch (keep them equal): value, impedance, self-resonance
xrcase er 0 0 rppd w=1e-6 l=1.65e-6 b=0
vrcase er 0 dc 1
xccase ec 0 0 cap_rfcmim w=31.5e-6 l=31.5e-6 wfeed=5e-6
vccase ec 0 dc 0 ac 1

.control
set num_threads=1
set fail = 0

* ---- bias and extraction, per mode ----
* VCAS follows the bias rule VGS(CG) + Vdsat(CS) + 0.1 V (the PSP vdss) by
* four fixed passes, found with L_C = 0.45 nH and kept through the sweep.
foreach mode 1 0
  if $mode = 1
    set sfx = hg
    let itgt = 4.0m
  else
    set sfx = lp
    let itgt = 2.1m
  end
  alterparam vcs=0.95
  alterparam lcval=0.45n
  reset
  let it = 0
  while it < 4
    dc vbias 0.40 0.80 2m
    * VG at the target current: first point above it, linear interpolation
    let idc = i(vmeasa)
    let vsw = v(vgb)
    let nidx = vector(length(idc))
    let i1 = vecmin(nidx + 1e6*(idc le itgt))
    let vgx = vsw[i1-1] + (vsw[i1] - vsw[i1-1])*(itgt - idc[i1-1])/(idc[i1] - idc[i1-1])
    set vgstr = "$&vgx"
    alterparam vgb=$vgstr
    reset
    op
    let vcsn = v(vcas) - v(xaa) + @n.xcella.xmcs1.nsg13_lv_nmos[vdss] + 0.1
    set vcsstr = "$&vcsn"
    if it < 3
      alterparam vcs=$vcsstr
      reset
    end
    let it = it + 1
  end
  * the last op is at the final VG and VCAS: check the current
  let ierr = abs(i(vmeasa)/itgt - 1)
  if ierr > 0.005
    echo "ankra_cell_ac: bias for $sfx missed its current: $&i(vmeasa) A"
    set fail = 1
  end
  set vg_{$sfx} = "$vgstr"
  set vcs_{$sfx} = "$&v(vcas)"
  let idd = i(vmeasa)*1e3
  let gmcs = 0
  let gmcg = 0
  let gmbcg = 0
  let gdscs = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let gmcs = gmcs + @n.xcella.xmcs{$k}.nsg13_lv_nmos[gm]
    let gdscs = gdscs + @n.xcella.xmcs{$k}.nsg13_lv_nmos[gds]
    let gmcg = gmcg + @n.xcella.xmcg{$k}.nsg13_lv_nmos[gm]
    let gmbcg = gmbcg + @n.xcella.xmcg{$k}.nsg13_lv_nmos[gmb]
  end
  let vgscs = v(ga)
  let vgscg = v(vcas) - v(xba)
  let vdsatcs = @n.xcella.xmcs1.nsg13_lv_nmos[vdss]
  let vdsatcg = @n.xcella.xmcg1.nsg13_lv_nmos[vdss]
  let vxa = v(xaa)
  let vxb = v(xba)
  let vd = v(da)
  let vcasv = v(vcas)
  let gmcs_ms = gmcs*1e3
  let gmcg_ms = gmcg*1e3
  let gmbcg_ms = gmbcg*1e3
  let gdscs_ms = gdscs*1e3
  echo "id_{$sfx}_ma = $&idd"
  echo "vgs_{$sfx}_v = $&vgscs"
  echo "vgs_cg_{$sfx}_v = $&vgscg"
  echo "vdsat_cs_{$sfx}_v = $&vdsatcs"
  echo "vdsat_cg_{$sfx}_v = $&vdsatcg"
  echo "v_xa_{$sfx}_v = $&vxa"
  echo "v_xb_{$sfx}_v = $&vxb"
  echo "vcas_{$sfx}_v = $&vcasv"
  echo "v_d_{$sfx}_v = $&vd"
  echo "gm_cs_{$sfx}_ms = $&gmcs_ms"
  echo "gds_cs_{$sfx}_ms = $&gdscs_ms"
  echo "gm_cg_{$sfx}_ms = $&gmcg_ms"
  echo "gmb_cg_{$sfx}_ms = $&gmbcg_ms"
  set gmcgstr = "$&gmcg"
  ac lin 1 5g 5g
  let gmcg = $gmcgstr
  let w5 = 2*pi*5e9
  let yxb = 1/v(xbb)
  let yxa = 1/v(xac)
  let cicg = imag(yxb)/w5
  let cocs = imag(yxa)/w5
  let gin_cg_ms = real(yxb)*1e3
  * Capacitances are read at 5 GHz: below about 2 GHz RCAS into CCAS still
  * lets the CG gates move and bends Im(Y) at XB.
  * Maximally flat L_C: Heydari, IEEE JSSC 2007, section III-A, eq. (3)
  let lcmf = sqrt(2)*(cicg + cocs)/(gmcg^2)
  let lcmf_gin = sqrt(2)*(cicg + cocs)/(real(yxb)^2)
  let cicg_ff = cicg*1e15
  let cocs_ff = cocs*1e15
  let lcmf_nh = lcmf*1e9
  let lcmf_gin_nh = lcmf_gin*1e9
  echo "c_i_cg_{$sfx}_ff = $&cicg_ff"
  echo "c_o_cs_{$sfx}_ff = $&cocs_ff"
  echo "g_in_cg_{$sfx}_ms = $&gin_cg_ms"
  echo "lc_maxflat_{$sfx}_nh = $&lcmf_nh"
  echo "lc_maxflat_gin_{$sfx}_nh = $&lcmf_gin_nh"
end

* ---- L_C sweep, both modes at each grid point ----
echo "L_C sweep: lc_nh, then per mode: h0_db peak_db dev10_db bw_ghz"
set best_hg_l = -1
set best_hg_bw = 0
set best_lp_l = -1
set best_lp_bw = 0
set best_l = -1
set best_bw = 0
set kk = 0
let kv = $kk
while kv < 31
  let lcv = kv*1.5n/30
  set lcstr = "$&lcv"
  set row = ""
  foreach md 1 0
    if $md = 1
      set sfx = hg
      alterparam vgb=$vg_hg
      alterparam vcs=$vcs_hg
    else
      set sfx = lp
      alterparam vgb=$vg_lp
      alterparam vcs=$vcs_lp
    end
    alterparam lcval=$lcstr
    reset
    ac dec 100 100meg 40g
    let hh = db(v(da)/v(ga))
    let fr = real(frequency)
    let h0 = hh[0]
    let pk = vecmax(hh) - h0
    let in10 = fr le 10e9
    let dev10 = vecmax(abs(hh - h0)*in10)
    * -1 dB bandwidth: first fall through h0 - 1 (40 GHz when none)
    let bw = fr[length(fr)-1]
    if vecmin(hh) < h0 - 1
      let nidx = vector(length(hh))
      let i1 = vecmin(nidx + 1e6*(hh ge h0 - 1))
      let x0 = log10(fr[i1-1])
      let x1 = log10(fr[i1])
      let y0 = hh[i1-1] - h0 + 1
      let y1 = hh[i1] - h0 + 1
      let bw = 10^(x0 + (x1 - x0)*y0/(y0 - y1))
    end
    let bw_g = bw/1e9
    set pk_{$sfx} = "$&pk"
    set bw_{$sfx} = "$&bw_g"
    set row = "$row   $&h0 $&pk $&dev10 $&bw_g"
  end
  let lcnh = $lcstr*1e9
  echo "lc_nh $&lcnh $row"
  let pkh = $pk_hg
  let pkl = $pk_lp
  let bwh = $bw_hg
  let bwl = $bw_lp
  let bhg = $best_hg_bw
  let blp = $best_lp_bw
  let ball = $best_bw
  if pkh <= 0.2
    if bwh > bhg
      set best_hg_l = "$&lcnh"
      set best_hg_bw = "$&bwh"
    end
  end
  if pkl <= 0.2
    if bwl > blp
      set best_lp_l = "$&lcnh"
      set best_lp_bw = "$&bwl"
    end
  end
  let bmin = bwh
  if bwl < bwh
    let bmin = bwl
  end
  if pkh <= 0.2
    if pkl <= 0.2
      if bmin > ball
        set best_l = "$&lcnh"
        set best_bw = "$&bmin"
      end
    end
  end
  let kv = $kk + 1
  set kk = "$&kv"
end

echo "lc_tuned_hg_nh = $best_hg_l"
echo "bw_1db_tuned_hg_ghz = $best_hg_bw"
echo "lc_tuned_lp_nh = $best_lp_l"
echo "bw_1db_tuned_lp_ghz = $best_lp_bw"
echo "lc_tuned_nh = $best_l"
let lbest = $best_l
if lbest < 0
  echo "ankra_cell_ac: no L_C on the grid keeps peaking <= 0.2 dB in both modes"
  set fail = 1
end

* ---- the product value in both modes: flatness, C_in at G, C_out at D ----
foreach md 1 0
  if $md = 1
    set sfx = hg
    alterparam vgb=$vg_hg
    alterparam vcs=$vcs_hg
  else
    set sfx = lp
    alterparam vgb=$vg_lp
    alterparam vcs=$vcs_lp
  end
  alterparam lcval={$best_l}n
  reset
  ac dec 100 100meg 40g
  let hh = db(v(da)/v(ga))
  let fr = real(frequency)
  let h0 = hh[0]
  let pk = vecmax(hh) - h0
  let in10 = fr le 10e9
  let dev10 = vecmax(abs(hh - h0)*in10)
  let hsrc = db(v(da)/v(srca))
  let dev10_src = vecmax(abs(hsrc - hsrc[0])*in10)
  let in7 = fr le 7e9
  let dev7 = vecmax(abs(hh - h0)*in7)
  echo "h0_{$sfx}_db = $&h0"
  echo "peak_{$sfx}_db = $&pk"
  echo "dev7_{$sfx}_db = $&dev7"
  echo "dev10_{$sfx}_db = $&dev10"
  echo "dev10_src_{$sfx}_db = $&dev10_src"
  ac lin 1 5g 5g
  let w5 = 2*pi*5e9
  let yg = (v(srca) - v(ga))/25/v(ga)
  let yd = 1/v(dd)
  let cing = imag(yg)/w5*1e15
  let coutd = imag(yd)/w5*1e15
  let ging = real(yg)*1e3
  let goutd = (real(yd) - 1/25)*1e3
  echo "c_in_g_{$sfx}_ff = $&cing"
  echo "c_out_d_{$sfx}_ff = $&coutd"
  echo "g_in_g_{$sfx}_ms = $&ging"
  echo "g_out_d_{$sfx}_ms = $&goutd"
  ac lin 1 1g 1g
  let w1 = 2*pi*1e9
  let yg = (v(srca) - v(ga))/25/v(ga)
  let yd = 1/v(dd)
  let cing = imag(yg)/w1*1e15
  let coutd = imag(yd)/w1*1e15
  echo "c_in_g_1g_{$sfx}_ff = $&cing"
  echo "c_out_d_1g_{$sfx}_ff = $&coutd"
  * how far the CG gates follow their source (R9: AC ground to 20 GHz)
  ac lin 3 3.1g 20g
  let fol = mag(v(xcella.vcas_loc)/v(xba))*100
  let fol0 = fol[0]
  let fol2 = fol[2]
  echo "cg_gate_follow_3g1_{$sfx}_pct = $&fol0"
  echo "cg_gate_follow_20g_{$sfx}_pct = $&fol2"
end

* ---- the passives of the CG gate node ----
op
let rcas = 1/abs(i(vrcase))
echo "r_rcas_ohm = $&rcas"
ac lin 1 100meg 100meg
let zcas = -1/i(vccase)
let ccas = -1/(imag(zcas)*2*pi*1e8)*1e12
echo "c_ccas_pf = $&ccas"
ac lin 3 3.1g 20g
let zc = mag(1/i(vccase))
let zc0 = zc[0]
let zc2 = zc[2]
echo "z_ccas_3g1_ohm = $&zc0"
echo "z_ccas_20g_ohm = $&zc2"
ac lin 401 10g 50g
let xc = imag(-1/i(vccase))
let fr = real(frequency)
if vecmax(xc) > 0
  let nidx = vector(length(xc))
  let i1 = vecmin(nidx + 1e6*(xc lt 0))
  let srf = (fr[i1-1] + (fr[i1] - fr[i1-1])*(0 - xc[i1-1])/(xc[i1] - xc[i1-1]))/1e9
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
