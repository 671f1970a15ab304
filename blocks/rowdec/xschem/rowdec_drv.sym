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
B 5 -102.5 -2.5 -97.5 2.5 {name=PA dir=in}
L 4 -100 0 -80 0 {}
T {PA} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
L 4 -100 20 -80 20 {}
T {PB} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
L 4 -100 40 -80 40 {}
T {EN} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=WL dir=out}
L 4 80 0 100 0 {}
T {WL} 75 -6 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
L 4 -40 120 -40 140 {}
T {VSS} -46 115 3 0 0.15 0.15 {}
T {@symname} -80 150 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {NAND3 + WL driver} -70 55 0 0 0.15 0.15 {layer=8}
T {Wp 6 nf4 / Wn 3 nf2} -70 75 0 0 0.15 0.15 {layer=8}
