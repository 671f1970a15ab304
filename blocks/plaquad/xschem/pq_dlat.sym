v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=G dir=in}
L 4 -100 20 -80 20 {}
T {G} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GB dir=in}
L 4 -100 40 -80 40 {}
T {GB} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 4 80 0 100 0 {}
T {Q} 75 -6 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=VSS dir=inout}
L 4 -40 100 -40 120 {}
T {VSS} -46 95 3 0 0.15 0.15 {}
T {@symname} -80 130 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {D latch, G=1 open} -70 55 0 0 0.15 0.15 {layer=8}
