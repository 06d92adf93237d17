k = 1.380649e-23
T0 = 290.0
T = 300.15          # tt, 27 C
rs = 50.0
db(re, im) = 10*log10(re**2 + im**2)
nfdb(vin) = 10*log10(1 + (vin**2 - 4*k*T*rs)/(4*k*T0*rs))

set terminal pngcairo size 720,440 font ",10"
set grid
set key bottom right
set xlabel "frequency (GHz)"

# gnuplot -e "hg='SP_HG.dat'; lp='SP_LP.dat'; nf='NF.dat'; out='DIR'" scripts/plots.gp
set output out."/sparams_tt.png"
set title "ANKRA S-parameters, tt, 1.2 V, 27 C (extracted core; make plots)"
set ylabel "dB"
set xrange [0.5:12]
set yrange [-35:15]
set arrow from 3.1, graph 0 to 3.1, graph 1 nohead dt 2
set arrow from 7, graph 0 to 7, graph 1 nohead dt 2
plot hg u ($1/1e9):(db($4,$5)) w l lw 2 t "S21 high gain", \
     lp u ($1/1e9):(db($4,$5)) w l lw 2 t "S21 low power", \
     hg u ($1/1e9):(db($2,$3)) w l t "S11 high gain", \
     hg u ($1/1e9):(db($8,$9)) w l t "S22 high gain", \
     lp u ($1/1e9):(db($2,$3)) w l dt 3 t "S11 low power", \
     lp u ($1/1e9):(db($8,$9)) w l dt 3 t "S22 low power"

set output out."/nf_tt.png"
set title "ANKRA noise figure, high gain, tt, 1.2 V, 27 C (extracted core; make plots)"
set ylabel "NF (dB, IEEE, source at 290 K)"
set xrange [2:10]
set yrange [0:8]
set key top left
plot nf u ($1/1e9):(nfdb($2)) w l lw 2 t "NF high gain"
