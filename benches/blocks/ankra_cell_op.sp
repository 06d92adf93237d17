* ankra_cell operating point at ss, 1.08 V: headroom cold, gm hot

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../../build/ankra_cell.spice
.include ../../../spice/ankra_ind.spice

.param vg_bias=0.6 vcas_bias=1.0 junction_temp=-20
.options temp={junction_temp}

vbias g 0 dc {vg_bias}
vcas vcas 0 dc {vcas_bias}
* drain line at 1.08 V less the choke drop
vdd vdd 0 dc 0.93
vmeas vdd d 0
xcell g d xa xb vcas 0 ankra_cell
xlc xa xb ankra_ind L=0.4n

.control
set num_threads=1
set fail = 0

foreach step 1 2 3
  if $step = 1
    set run = cold_hg
    alterparam junction_temp=-20
    let i_target = 4.0m
  end
  if $step = 2
    set run = hot_hg
    alterparam junction_temp=85
    let i_target = 4.0m
  end
  if $step = 3
    set run = hot_lp
    let i_target = 2.1m
  end
  alterparam vcas_bias=1.0
  reset

  * BIAS SEARCH
  * VCAS follows VGS(CG) + Vdsat(CS) + 0.1 V
  let pass_count = 0
  while pass_count < 4
    dc vbias 0.40 0.90 2m
    let idc = i(vmeas)
    let vg_sweep = v(g)
    let point_number = vector(length(idc))
    let i1 = vecmin(point_number + 1e6*(idc le i_target))
    let vg_found = vg_sweep[i1-1] + (vg_sweep[i1] - vg_sweep[i1-1])*(i_target - idc[i1-1])/(idc[i1] - idc[i1-1])
    set vg_text = "$&vg_found"
    alterparam vg_bias=$vg_text
    reset
    op
    let vcas_next = v(vcas) - v(xa) + @n.xcell.xmcs1.nsg13_lv_nmos[vdss] + 0.1
    set vcas_text = "$&vcas_next"
    if pass_count < 3
      alterparam vcas_bias=$vcas_text
      reset
    end
    let pass_count = pass_count + 1
  end
  let i_error = abs(i(vmeas)/i_target - 1)
  if i_error > 0.005
    echo "ankra_cell_op: bias for $run missed its current: $&i(vmeas) A"
    set fail = 1
  end

  * FIGURES
  let i_ma = i(vmeas)*1e3
  let vg = v(g)
  let vcas_v = v(vcas)
  let vds_cs = v(xa)
  let vds_cg = v(d) - v(xb)
  let vgs_cg = v(vcas) - v(xb)
  let vdsat_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vdss]
  let vdsat_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vdss]
  let gm_cs = 0
  let gm_cg = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let gm_cs = gm_cs + @n.xcell.xmcs{$k}.nsg13_lv_nmos[gm]
    let gm_cg = gm_cg + @n.xcell.xmcg{$k}.nsg13_lv_nmos[gm]
  end
  let gm_cs_ms = gm_cs*1e3
  let gm_cg_ms = gm_cg*1e3
  echo "id_{$run}_ma = $&i_ma"
  echo "vgs_{$run}_v = $&vg"
  echo "vgs_cg_{$run}_v = $&vgs_cg"
  echo "vcas_{$run}_v = $&vcas_v"
  echo "vds_cs_{$run}_v = $&vds_cs"
  echo "vdsat_cs_{$run}_v = $&vdsat_cs"
  echo "vds_cg_{$run}_v = $&vds_cg"
  echo "vdsat_cg_{$run}_v = $&vdsat_cg"
  echo "gm_cs_{$run}_ms = $&gm_cs_ms"
  echo "gm_cg_{$run}_ms = $&gm_cg_ms"

  * HEADROOM, COLD
  * Each margin is >= 0 when met. VCAS must stay under 0.9 V for the bias
  * block's PMOS source.
  if $step = 1
    let margin_cs = vds_cs - vdsat_cs - 0.1
    let margin_cg = vds_cg - vdsat_cg - 0.3
    let margin_vcas = 0.9 - vcas_v
    let vth_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vth]
    let vth_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vth]
    echo "vth_cs_{$run}_v = $&vth_cs"
    echo "vth_cg_{$run}_v = $&vth_cg"
    echo "margin_cs_{$run}_v = $&margin_cs"
    echo "margin_cg_{$run}_v = $&margin_cg"
    echo "margin_vcas_{$run}_v = $&margin_vcas"
  end
  * GM, HOT
  if $step = 2
    if gm_cs_ms < 40
      echo "ankra_cell_op: CS gm $&gm_cs_ms mS at ss, 85 C is under 40 mS"
      set fail = 1
    end
  end
end

if $fail = 1
  echo "ankra_cell_op: FAILED (see above)"
  quit 1
end
.endc
.end
