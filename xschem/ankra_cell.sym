v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcell1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 80 -40 60 -40 {}
L 4 80 0 60 0 {}
L 4 80 40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=inout sim_pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=D dir=inout sim_pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=XA dir=inout sim_pinnumber=3}
B 5 77.5 37.5 82.5 42.5 {name=XB dir=inout sim_pinnumber=4}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCAS dir=inout sim_pinnumber=5}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout sim_pinnumber=6}
T {@symname} -50 -110 0 0 0.3 0.3 {}
T {@name} -50 85 0 0 0.2 0.2 {}
T {G} -55 -47 0 0 0.2 0.2 {}
T {VCAS} -55 -7 0 0 0.2 0.2 {}
T {VSS} -55 33 0 0 0.2 0.2 {}
T {D} 55 -47 0 1 0.2 0.2 {}
T {XA} 55 -7 0 1 0.2 0.2 {}
T {XB} 55 33 0 1 0.2 0.2 {}
T {L_C from XA to XB outside} -50 60 0 0 0.12 0.12 {}
