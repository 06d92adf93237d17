* ankra_cell headroom bench: operating point at ss, -20 C, drain line 0.93 V.
*
* Run from build/blocks/ankra_cell_op/ (make blocks). This deck runs at the
* ss corner and -20 C on purpose: it is the cell's headroom check
* (architecture, budgets: "headroom, ss_cold 1.08 V": drain line 0.93 V;
* CS Vds >= Vdsat + 0.1 V; CG Vds >= Vdsat + 0.1 V + 0.2 V swing), with VCAS
* under about 0.9 V so that a PMOS source in the bias keeps room under
* VDD = 1.08 V.
*
* Fixture: G from a bench source set by a DC sweep to 3.5 mA (high gain);
* VCAS from a bench source set to VGS(CG) + Vdsat(CS) + 0.1 V by three fixed
* iterations (the bias block's rule); D held at 0.93 V; L_C from XA to XB as
* the project's inductor model at the product value (DC: 1 ohm per nH).
* Vdsat is the kit model's own saturation voltage (PSP vdss).
* Prints, as name = number: the current, VG, VCAS, node voltages, Vds and
* Vdsat of CS and CG, and the three margins (>= 0 when met).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../build/ankra_cell.spice
.include ../../../spice/ankra_ind.spice
.temp -20

.param vgb=0.6 vcs=1.0

vbias g 0 dc {vgb}
vcas vcas 0 dc {vcs}
vdd vdd 0 dc 0.93
vmeas vdd d 0
xcell g d xa xb vcas 0 ankra_cell
xlc xa xb ankra_ind L=0.45n

.control
set num_threads=1
set fail = 0
let itgt = 3.5m
alterparam vcs=1.0
reset
let it = 0
while it < 4
  dc vbias 0.40 0.90 2m
  * VG at the target current: first point above it, linear interpolation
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
  echo "ankra_cell_op: bias missed its current: $&i(vmeas) A"
  set fail = 1
end
let idd = i(vmeas)*1e3
let vg = v(g)
let vcasv = v(vcas)
let vxa = v(xa)
let vxb = v(xb)
let vds_cs = v(xa)
let vds_cg = v(d) - v(xb)
let vgs_cg = v(vcas) - v(xb)
let vdsat_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vdss]
let vdsat_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vdss]
let vth_cs = @n.xcell.xmcs1.nsg13_lv_nmos[vth]
let vth_cg = @n.xcell.xmcg1.nsg13_lv_nmos[vth]
let m_cs = vds_cs - vdsat_cs - 0.1
let m_cg = vds_cg - vdsat_cg - 0.3
let m_vcas = 0.9 - vcasv
echo "id_ss_cold_ma = $&idd"
echo "vgs_ss_cold_v = $&vg"
echo "vth_cs_ss_cold_v = $&vth_cs"
echo "vgs_cg_ss_cold_v = $&vgs_cg"
echo "vth_cg_ss_cold_v = $&vth_cg"
echo "vcas_ss_cold_v = $&vcasv"
echo "v_xa_ss_cold_v = $&vxa"
echo "v_xb_ss_cold_v = $&vxb"
echo "vds_cs_ss_cold_v = $&vds_cs"
echo "vdsat_cs_ss_cold_v = $&vdsat_cs"
echo "vds_cg_ss_cold_v = $&vds_cg"
echo "vdsat_cg_ss_cold_v = $&vdsat_cg"
echo "margin_cs_ss_cold_v = $&m_cs"
echo "margin_cg_ss_cold_v = $&m_cg"
echo "margin_vcas_ss_cold_v = $&m_vcas"
if $fail = 1
  echo "ankra_cell_op: FAILED (see above)"
  quit 1
end
.endc
.end
