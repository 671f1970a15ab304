v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 200 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PCHB dir=in}
L 4 -140 0 -120 0 {}
T {PCHB} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=RSELB0 dir=in}
L 4 -140 20 -120 20 {}
T {RSELB0} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=RSELB1 dir=in}
L 4 -140 40 -120 40 {}
T {RSELB1} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=WSEL0 dir=in}
L 4 -140 60 -120 60 {}
T {WSEL0} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=WSEL1 dir=in}
L 4 -140 80 -120 80 {}
T {WSEL1} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=WEN dir=in}
L 4 -140 100 -120 100 {}
T {WEN} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=DIN dir=in}
L 4 -140 120 -120 120 {}
T {DIN} -115 114 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL0 dir=inout}
L 4 -80 -40 -80 -20 {}
T {BL0} -86 -15 1 0 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=BLN0 dir=inout}
L 4 -40 -40 -40 -20 {}
T {BLN0} -46 -15 1 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=BL1 dir=inout}
L 4 0 -40 0 -20 {}
T {BL1} -6 -15 1 0 0.15 0.15 {}
B 5 37.5 -42.5 42.5 -37.5 {name=BLN1 dir=inout}
L 4 40 -40 40 -20 {}
T {BLN1} 34 -15 1 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=SAIN dir=out}
L 4 120 0 140 0 {}
T {SAIN} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=SAINB dir=out}
L 4 120 20 140 20 {}
T {SAINB} 115 14 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 80 -40 80 -20 {}
T {VDD} 74 -15 1 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VSS dir=inout}
L 4 -80 200 -80 220 {}
T {VSS} -86 195 3 0 0.15 0.15 {}
T {@symname} -120 230 0 0 0.25 0.25 {}
T {@name} -120 -80 0 0 0.25 0.25 {}
T {precharge/EQ, 2:1 mux,} -110 135 0 0 0.15 0.15 {layer=8}
T {write driver} -110 155 0 0 0.15 0.15 {layer=8}
