* ankra_cell alone: transconductance into a 50 ohm drain at 5 GHz
.include spice/ankra_ind.spice

.param vg_bias=0.55

* BENCH BIAS
* VG found by a DC sweep for each mode's current. VCAS = VG + 0.29 V holds
* the CS near Vdsat + 0.1 V at every corner. Drains at VDD - 0.15 V, the
* choke drop.
vbias gate_bias 0 dc {vg_bias}
vcasoff vcas cas_ref dc 0.29
ecas cas_ref 0 gate_bias 0 1
vsup sup 0 dc {vdd - 0.15}

* CELL 1: G DRIVEN, D INTO 50 OHM, FOR GM
vsig1 g1 gate_bias dc 0 ac 1
xcell1 g1 d1 xa1 xb1 vcas 0 ankra_cell
xlc1 xa1 xb1 ankra_ind L=0.4n
vmeas1 sup f1 0
lf1 f1 d1 1m
rl1 d1 l1 50
cl1 l1 0 1

* CELL 2: G FROM 25 OHM, FOR C_IN AT G
vsig2 s2 gate_bias dc 0 ac 1
rs2 s2 g2 25
xcell2 g2 d2 xa2 xb2 vcas 0 ankra_cell
xlc2 xa2 xb2 ankra_ind L=0.4n
lf2 sup d2 1m
rl2 d2 l2 25
cl2 l2 0 1

* CELL 3: 1 A INTO D, FOR C_OUT AT D
rs3 gate_bias g3 25
xcell3 g3 d3 xa3 xb3 vcas 0 ankra_cell
xlc3 xa3 xb3 ankra_ind L=0.4n
iin3 0 d3 dc 0 ac 1
lf3 sup d3 1m
rl3 d3 l3 25
cl3 l3 0 1

.control
set num_threads=1
let omega5 = 2*pi*5e9

foreach mode 1 0
  if $mode = 1
    set mode_name = hg
    let i_target = 4.0m
  else
    set mode_name = lp
    let i_target = 2.1m
  end

  * VG AT THE CURRENT
  dc vbias 0.35 0.85 2m
  let idc = i(vmeas1)
  let vg_sweep = v(gate_bias)
  let point_number = vector(length(idc))
  let i1 = vecmin(point_number + 1e6*(idc le i_target))
  let vg_found = vg_sweep[i1-1] + (vg_sweep[i1] - vg_sweep[i1-1])*(i_target - idc[i1-1])/(idc[i1] - idc[i1-1])
  set vg_text = "$&vg_found"
  alterparam vg_bias=$vg_text
  reset
  op
  let i_ma = i(vmeas1)*1e3
  let vg = v(gate_bias)
  let v_xa = v(xa1)
  echo "i_cell_{$mode_name}_ma = $&i_ma"
  echo "vg_{$mode_name}_v = $&vg"
  echo "v_xa_{$mode_name}_v = $&v_xa"

  * 5 GHZ
  ac lin 1 5g 5g
  let gm = mag(v(d1))/50/mag(v(g1))*1e3
  let yg = (v(s2) - v(g2))/25/v(g2)
  let cin = imag(yg)/omega5*1e15
  let cout = imag(1/v(d3))/omega5*1e15
  echo "gm_5g_{$mode_name}_ms = $&gm"
  echo "c_in_g_{$mode_name}_ff = $&cin"
  echo "c_out_d_{$mode_name}_ff = $&cout"
end
.endc
.end
