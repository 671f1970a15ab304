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
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=LHOLD dir=in}
L 4 -100 20 -80 20 {}
T {LHOLD} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=G dir=out}
L 4 80 0 100 0 {}
T {G} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=GB dir=out}
L 4 80 20 100 20 {}
T {GB} 75 14 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
L 4 -40 80 -40 100 {}
T {VSS} -46 75 3 0 0.15 0.15 {}
T {@symname} -80 110 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {G = !(CLK|LHOLD)} -70 35 0 0 0.15 0.15 {layer=8}
