* ankra_cell alone: transconductance into a 50 ohm drain at 5 GHz
*
* Bench bias, both modes: VG from a DC sweep to 4.0 mA (high gain) and
* 2.1 mA (low power), VCAS tracking VG + 0.29 V (which holds the CS near
* Vdsat + 0.1 V at every corner), drains at VDD - 0.15 V through 1 mH.
* L_C 0.4 nH from XA to XB as the project's inductor model.
*   cell 1  G driven directly, D into 50 ohm: gm_5g = |v(D)| / 50 / |v(G)|
*   cell 2  G from 25 ohm, D into 25 ohm: C_in at G
*   cell 3  1 A into D, G through 25 ohm: C_out at D
.include spice/ankra_ind.spice

.param vgb=0.55

* BENCH BIAS
vbias gb 0 dc {vgb}
vcasoff vcas cas_ref dc 0.29
ecas cas_ref 0 gb 0 1
vsup sup 0 dc {vdd - 0.15}

* CELL 1
vsig1 g1 gb dc 0 ac 1
xcell1 g1 d1 xa1 xb1 vcas 0 ankra_cell
xlc1 xa1 xb1 ankra_ind L=0.4n
vmeas1 sup f1 0
lf1 f1 d1 1m
rl1 d1 l1 50
cl1 l1 0 1

* CELL 2
vsig2 s2 gb dc 0 ac 1
rs2 s2 g2 25
xcell2 g2 d2 xa2 xb2 vcas 0 ankra_cell
xlc2 xa2 xb2 ankra_ind L=0.4n
lf2 sup d2 1m
rl2 d2 l2 25
cl2 l2 0 1

* CELL 3
rs3 gb g3 25
xcell3 g3 d3 xa3 xb3 vcas 0 ankra_cell
xlc3 xa3 xb3 ankra_ind L=0.4n
iin3 0 d3 dc 0 ac 1
lf3 sup d3 1m
rl3 d3 l3 25
cl3 l3 0 1

.control
set num_threads=1
let w5 = 2*pi*5e9

foreach mode 1 0
  if $mode = 1
    set sfx = hg
    let itgt = 4.0m
  else
    set sfx = lp
    let itgt = 2.1m
  end

  * VG AT THE CURRENT
  dc vbias 0.35 0.85 2m
  let idc = i(vmeas1)
  let vsw = v(gb)
  let nidx = vector(length(idc))
  let i1 = vecmin(nidx + 1e6*(idc le itgt))
  let vgx = vsw[i1-1] + (vsw[i1] - vsw[i1-1])*(itgt - idc[i1-1])/(idc[i1] - idc[i1-1])
  set vgstr = "$&vgx"
  alterparam vgb=$vgstr
  reset
  op
  let idd = i(vmeas1)*1e3
  let vg = v(gb)
  let vxa = v(xa1)
  echo "i_cell_{$sfx}_ma = $&idd"
  echo "vg_{$sfx}_v = $&vg"
  echo "v_xa_{$sfx}_v = $&vxa"

  * 5 GHZ
  ac lin 1 5g 5g
  let gm = mag(v(d1))/50/mag(v(g1))*1e3
  let yg = (v(s2) - v(g2))/25/v(g2)
  let cin = imag(yg)/w5*1e15
  let cout = imag(1/v(d3))/w5*1e15
  echo "gm_5g_{$sfx}_ms = $&gm"
  echo "c_in_g_{$sfx}_ff = $&cin"
  echo "c_out_d_{$sfx}_ff = $&cout"
end
.endc
.end
