* ANKRA two tones at 4.96 and 5.04 GHz, -20 dBm each: the IIP3 cross-check (bench twotone)
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {vdd}
rmode mode_src mode 1k noisy=0

* Each EMF 63.2 mV: -20 dBm available from 50 ohm
vtone1 emf mid dc 0 sin(0 63.2456m 4.96G)
vtone2 mid 0 dc 0 sin(0 63.2456m 5.04G)
rsrc emf rfin 50 noisy=0
xdut rfin rfout iref en mode vdd 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* 4 ns to settle, then 12.5 ns: 62 and 63 cycles of the tones, 61 and 64
* of the third-order products
foreach state 1 2
  if $state = 1
    set name = hg
  end
  if $state = 2
    set name = lp
    alter vmode dc = 0
  end
  tran 2p 16.5n 4n 2p
  linearize v(rfout)
  wrdata twotone_{$name}.dat v(rfout)
  destroy all
end
.endc
.end
