v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IREF dir=inout sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=inout sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=MODE dir=inout sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=VG dir=inout sim_pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=VCAS dir=inout sim_pinnumber=5}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=7}
T {@symname} -70 -140 0 0 0.3 0.3 {}
T {@name} 10 105 0 0 0.2 0.2 {}
T {IREF} -75 -67 0 0 0.2 0.2 {}
T {EN} -75 -27 0 0 0.2 0.2 {}
T {MODE} -75 13 0 0 0.2 0.2 {}
T {VG} 75 -47 0 1 0.2 0.2 {}
T {VCAS} 75 -7 0 1 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 78 0 0 0.2 0.2 {}
T {100 uA sunk, one VGS} -75 45 0 0 0.12 0.12 {}
T {EN=0: VG, VCAS at VSS} -75 60 0 0 0.12 0.12 {}
