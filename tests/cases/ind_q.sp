* ankra_ind alone: Z = V/I at 10 GHz for 0.5, 1.6 and 15 nH, each driven
* by 1 A of AC current into one end, the other end grounded.
.include spice/ankra_ind.spice
iind05 0 n05 dc 0 ac 1
xind05 n05 0 ankra_ind L=0.5n
iind16 0 n16 dc 0 ac 1
xind16 n16 0 ankra_ind L=1.6n
iind15n 0 n15n dc 0 ac 1
xind15n n15n 0 ankra_ind L=15n
.control
set num_threads=1
ac lin 1 10G 10G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ind.dat v(n05) v(n16) v(n15n)
.endc
.end
