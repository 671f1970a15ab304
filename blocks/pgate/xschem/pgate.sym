v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SLEEP dir=in}
L 4 -100 0 -80 0 {}
T {SLEEP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WLEN dir=in}
L 4 -100 40 -80 40 {}
T {WLEN} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=WLENG dir=out}
L 4 80 0 100 0 {}
T {WLENG} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=DOUT0 dir=inout}
L 4 80 40 100 40 {}
T {DOUT0} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=DOUT1 dir=inout}
L 4 80 60 100 60 {}
T {DOUT1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=DOUT2 dir=inout}
L 4 80 80 100 80 {}
T {DOUT2} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=DOUT3 dir=inout}
L 4 80 100 100 100 {}
T {DOUT3} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=DOUT4 dir=inout}
L 4 80 120 100 120 {}
T {DOUT4} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=DOUT5 dir=inout}
L 4 80 140 100 140 {}
T {DOUT5} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=DOUT6 dir=inout}
L 4 80 160 100 160 {}
T {DOUT6} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=DOUT7 dir=inout}
L 4 80 180 100 180 {}
T {DOUT7} 75 174 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=VDDP dir=inout}
L 4 80 220 100 220 {}
T {VDDP} 75 214 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -42.5 277.5 -37.5 282.5 {name=VSS dir=inout}
L 4 -40 260 -40 280 {}
T {VSS} -46 255 3 0 0.15 0.15 {}
T {@symname} -80 290 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {MPG 320/0.25 nf=32} -70 200 0 0 0.15 0.15 {layer=8}
