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
B 5 -102.5 -2.5 -97.5 2.5 {name=A4 dir=in}
L 4 -100 0 -80 0 {}
T {A4} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WE dir=in}
L 4 -100 20 -80 20 {}
T {WE} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=RSELB0 dir=out}
L 4 80 0 100 0 {}
T {RSELB0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=RSELB1 dir=out}
L 4 80 20 100 20 {}
T {RSELB1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=WSEL0 dir=out}
L 4 80 40 100 40 {}
T {WSEL0} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=WSEL1 dir=out}
L 4 80 60 100 60 {}
T {WSEL1} 75 54 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
L 4 -40 120 -40 140 {}
T {VSS} -46 115 3 0 0.15 0.15 {}
T {@symname} -80 150 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {mux selects} -70 75 0 0 0.15 0.15 {layer=8}
