v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 400 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CE dir=in}
L 4 -100 20 -80 20 {}
T {CE} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WE dir=in}
L 4 -100 40 -80 40 {}
T {WE} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=A0 dir=in}
L 4 -100 60 -80 60 {}
T {A0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=A1 dir=in}
L 4 -100 80 -80 80 {}
T {A1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=A2 dir=in}
L 4 -100 100 -80 100 {}
T {A2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=A3 dir=in}
L 4 -100 120 -80 120 {}
T {A3} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=A4 dir=in}
L 4 -100 140 -80 140 {}
T {A4} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DIN0 dir=in}
L 4 -100 160 -80 160 {}
T {DIN0} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=DIN1 dir=in}
L 4 -100 180 -80 180 {}
T {DIN1} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DIN2 dir=in}
L 4 -100 200 -80 200 {}
T {DIN2} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=DIN3 dir=in}
L 4 -100 220 -80 220 {}
T {DIN3} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=DIN4 dir=in}
L 4 -100 240 -80 240 {}
T {DIN4} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=DIN5 dir=in}
L 4 -100 260 -80 260 {}
T {DIN5} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=DIN6 dir=in}
L 4 -100 280 -80 280 {}
T {DIN6} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=DIN7 dir=in}
L 4 -100 300 -80 300 {}
T {DIN7} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=SLEEP dir=in}
L 4 -100 320 -80 320 {}
T {SLEEP} -75 314 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=DOUT0 dir=out}
L 4 80 0 100 0 {}
T {DOUT0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=DOUT1 dir=out}
L 4 80 20 100 20 {}
T {DOUT1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=DOUT2 dir=out}
L 4 80 40 100 40 {}
T {DOUT2} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=DOUT3 dir=out}
L 4 80 60 100 60 {}
T {DOUT3} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=DOUT4 dir=out}
L 4 80 80 100 80 {}
T {DOUT4} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=DOUT5 dir=out}
L 4 80 100 100 100 {}
T {DOUT5} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=DOUT6 dir=out}
L 4 80 120 100 120 {}
T {DOUT6} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=DOUT7 dir=out}
L 4 80 140 100 140 {}
T {DOUT7} 75 134 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
T {VDD} -46 -15 1 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VRET dir=inout}
L 4 0 -40 0 -20 {}
T {VRET} -6 -15 1 0 0.15 0.15 {}
B 5 -42.5 417.5 -37.5 422.5 {name=VSS dir=inout}
L 4 -40 400 -40 420 {}
T {VSS} -46 395 3 0 0.15 0.15 {}
T {@symname} -80 430 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {16x16 QCCM12T SRAM} -70 335 0 0 0.15 0.15 {layer=8}
T {32 words x 8 bits} -70 355 0 0 0.15 0.15 {layer=8}
