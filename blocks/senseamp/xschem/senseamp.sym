v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SE dir=in}
L 4 -100 0 -80 0 {}
T {SE} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=in}
L 4 -100 20 -80 20 {}
T {INP} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
L 4 -100 40 -80 40 {}
T {INN} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=DOUT dir=out}
L 4 80 0 100 0 {}
T {DOUT} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=DOUTB dir=out}
L 4 80 20 100 20 {}
T {DOUTB} 75 14 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
L 4 -40 120 -40 140 {}
T {VSS} -46 115 3 0 0.15 0.15 {}
T {@symname} -80 150 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {StrongARM latch} -70 55 0 0 0.15 0.15 {layer=8}
T {pair 8/0.5 nf4, latch 6/0.5 nf3} -70 75 0 0 0.15 0.15 {layer=8}
