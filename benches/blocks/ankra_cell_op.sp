* ankra_cell operating point at ss, 1.08 V: headroom cold, gm hot
*
* Slow silicon with the drain line at 0.93 V (1.08 V less the choke drop).
* At -20 C the headroom at 4.0 mA: CS Vds >= Vdsat + 0.1 V, CG Vds >= Vdsat
* + 0.3 V, and VCAS under 0.9 V for the bias block's PMOS source. At 85 C
* the gm in both modes; a CS gm under 40 mS in high gain fails the run.
* VCAS follows VGS(CG) + Vdsat(CS) + 0.1 V. Margins print >= 0 when met.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../../build/ankra_cell.spice
.include ../../../spice/ankra_ind.spice

.param vgb=0.6 vcs=1.0 tdev=-20
.options temp={tdev}

vbias g 0 dc {vgb}
vcas vcas 0 dc {vcs}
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
    alterparam tdev=-20
    let itgt = 4.0m
  end
  if $step = 2
    set run = hot_hg
    alterparam tdev=85
    let itgt = 4.0m
  end
  if $step = 3
    set run = hot_lp
    let itgt = 2.1m
  end
  alterparam vcs=1.0
  reset

  * BIAS SEARCH
  let it = 0
  while it < 4
    dc vbias 0.40 0.90 2m
    let idc = i(vmeas)
    let vsw = v(g)
    let nidx = vector(length(idc))
    let i1 = vecmin(nidx + 1e6*(idc le itgt))
    let vgx = vsw[i1-1] + (vsw[i1] - vsw[i1-1])*(itgt - idc[i1-1])/(idc[i1] - idc[i1-1])
    set vgstr = "$&vgx"
    alterparam vgb=$vgstr
    reset
    op
    let vcsn = v(vcas) - v(xa) + @n.xcell.xmcs1.nsg13_lv_nmos[vdss] + 0.1
    set vcsstr = "$&vcsn"
    if it < 3
      alterparam vcs=$vcsstr
      reset
    end
    let it = it + 1
  end
  let ierr = abs(i(vmeas)/itgt - 1)
  if ierr > 0.005
    echo "ankra_cell_op: bias for $run missed its current: $&i(vmeas) A"
    set fail = 1
  end

  * FIGURES
  let idd = i(vmeas)*1e3
  let vg = v(g)
  let vcasv = v(vcas)
  let vds_cs = v(xa)
  let vds_cg = v(d) - v(xb)
  let vgs_cg = v(vcas) - v(xb)
  let vdsat_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vdss]
  let vdsat_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vdss]
  let gmcs = 0
  let gmcg = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let gmcs = gmcs + @n.xcell.xmcs{$k}.nsg13_lv_nmos[gm]
    let gmcg = gmcg + @n.xcell.xmcg{$k}.nsg13_lv_nmos[gm]
  end
  let gmcs_ms = gmcs*1e3
  let gmcg_ms = gmcg*1e3
  echo "id_{$run}_ma = $&idd"
  echo "vgs_{$run}_v = $&vg"
  echo "vgs_cg_{$run}_v = $&vgs_cg"
  echo "vcas_{$run}_v = $&vcasv"
  echo "vds_cs_{$run}_v = $&vds_cs"
  echo "vdsat_cs_{$run}_v = $&vdsat_cs"
  echo "vds_cg_{$run}_v = $&vds_cg"
  echo "vdsat_cg_{$run}_v = $&vdsat_cg"
  echo "gm_cs_{$run}_ms = $&gmcs_ms"
  echo "gm_cg_{$run}_ms = $&gmcg_ms"

  if $step = 1
    let m_cs = vds_cs - vdsat_cs - 0.1
    let m_cg = vds_cg - vdsat_cg - 0.3
    let m_vcas = 0.9 - vcasv
    let vth_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vth]
    let vth_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vth]
    echo "vth_cs_{$run}_v = $&vth_cs"
    echo "vth_cg_{$run}_v = $&vth_cg"
    echo "margin_cs_{$run}_v = $&m_cs"
    echo "margin_cg_{$run}_v = $&m_cg"
    echo "margin_vcas_{$run}_v = $&m_vcas"
  end
  if $step = 2
    if gmcs_ms < 40
      echo "ankra_cell_op: CS gm $&gmcs_ms mS at ss, 85 C is under 40 mS"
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
