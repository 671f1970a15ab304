v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -90 -20 90 180 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=CLK dir=in}
L 4 -110 0 -90 0 {}
T {CLK} -85 -6 0 0 0.15 0.15 {}
B 5 -112.5 17.5 -107.5 22.5 {name=CE dir=in}
L 4 -110 20 -90 20 {}
T {CE} -85 14 0 0 0.15 0.15 {}
B 5 -112.5 37.5 -107.5 42.5 {name=WE dir=in}
L 4 -110 40 -90 40 {}
T {WE} -85 34 0 0 0.15 0.15 {}
B 5 107.5 -2.5 112.5 2.5 {name=PCHB dir=out}
L 4 90 0 110 0 {}
T {PCHB} 85 -6 0 1 0.15 0.15 {}
B 5 107.5 17.5 112.5 22.5 {name=WLEN dir=out}
L 4 90 20 110 20 {}
T {WLEN} 85 14 0 1 0.15 0.15 {}
B 5 107.5 37.5 112.5 42.5 {name=SE dir=out}
L 4 90 40 110 40 {}
T {SE} 85 34 0 1 0.15 0.15 {}
B 5 107.5 57.5 112.5 62.5 {name=WEN_DRV dir=out}
L 4 90 60 110 60 {}
T {WEN_DRV} 85 54 0 1 0.15 0.15 {}
B 5 107.5 77.5 112.5 82.5 {name=LHOLD dir=out}
L 4 90 80 110 80 {}
T {LHOLD} 85 74 0 1 0.15 0.15 {}
B 5 107.5 97.5 112.5 102.5 {name=RBL dir=inout}
L 4 90 100 110 100 {}
T {RBL} 85 94 0 1 0.15 0.15 {}
B 5 -52.5 -42.5 -47.5 -37.5 {name=VDD dir=inout}
L 4 -50 -40 -50 -20 {}
T {VDD} -56 -15 1 0 0.15 0.15 {}
B 5 -52.5 197.5 -47.5 202.5 {name=VSS dir=inout}
L 4 -50 180 -50 200 {}
T {VSS} -56 175 3 0 0.15 0.15 {}
T {@symname} -90 210 0 0 0.25 0.25 {}
T {@name} -90 -80 0 0 0.25 0.25 {}
T {self-timed, replica 16 cells} -80 115 0 0 0.15 0.15 {layer=8}
T {(2 pulling RBL)} -80 135 0 0 0.15 0.15 {layer=8}
