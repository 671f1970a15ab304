v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL dir=in}
L 4 -100 0 -80 0 {}
T {WL} -75 -6 0 0 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=BL dir=inout}
L 4 -40 -40 -40 -20 {}
T {BL} -46 -15 1 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=BLN dir=inout}
L 4 0 -40 0 -20 {}
T {BLN} -6 -15 1 0 0.15 0.15 {}
B 5 37.5 -42.5 42.5 -37.5 {name=VDD dir=inout}
L 4 40 -40 40 -20 {}
T {VDD} 34 -15 1 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
L 4 -40 60 -40 80 {}
T {VSS} -46 55 3 0 0.15 0.15 {}
T {@symname} -80 90 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {replica: stores 0} -70 15 0 0 0.15 0.15 {layer=8}
