* ANKRA model compression: the whole amplifier under a 5 GHz tone of rising power
.include benches/fixture.inc
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
vmode mode_src 0 {vdd}
rmode mode_src mode 1k noisy=0

vsrc emf 0 dc 0 sin(0 1m 5G)
rsrc emf rfin 50 noisy=0
xdut rfin rfout iref en mode vdd 0 ankra
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Available power -40 to -2 dBm, in the file's name; the EMF is twice the
* incident wave
foreach state 1 2
  if $state = 1
    set name = hg
  end
  if $state = 2
    set name = lp
    alter vmode dc = 0
  end
  foreach p -40 -20 -14 -11 -8 -5 -2
    let emf = 2*sqrt(2*50*1e-3*10^($p/10))
    alter vsrc sin = [ 0 $&emf 5G ]
    tran 2p 6n 4n 2p
    linearize v(rfout)
    wrdata tone_{$name}_{$p}.dat v(rfout)
    destroy all
  end
end
.endc
.end
