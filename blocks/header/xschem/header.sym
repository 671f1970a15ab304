v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SLEEP dir=in}
L 4 -100 0 -80 0 {}
T {SLEEP} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
L 4 80 0 100 0 {}
T {VDDA} 75 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VRET dir=inout}
L 4 0 -40 0 -20 {}
T {VRET} -6 -15 1 0 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
L 4 -40 80 -40 100 {}
T {VSS} -46 75 3 0 0.15 0.15 {}
T {@symname} -80 110 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {MHDR 24/0.15 nf=12} -70 15 0 0 0.15 0.15 {layer=8}
T {MRET 4/0.15 nf=2} -70 35 0 0 0.15 0.15 {layer=8}
