v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1400 -1520 -600 -1520 {}
T {plaquad: 16 x 16 QCCM12T SRAM macro, 32 words x 8 bits} -1400 -1500 0 0 0.5 0.5 {}
T {inputs captured at the CLK rise by 15 D latches (open while CLK = 0 and no access runs: pq_latctl); control times precharge (PCHB),} -1400 -1460 0 0 0.3 0.3 {}
T {word line (WLEN -> rowdec), sense (SE) and write (WEN_DRV) from its replica column; word (row A3..A0, column A4): bit b in array} -1400 -1432 0 0 0.3 0.3 {}
T {column 2b + A4, served by colpath b (pair 0 = column 2b, pair 1 = column 2b+1) and senseamp b; DOUT held by pq_outlat after SE falls;} -1400 -1404 0 0 0.3 0.3 {}
T {the array runs on VDDA from the header (VRET through the retention pfet in SLEEP); every periphery block runs on VDDP behind pgate (off in SLEEP), which also gates WLEN -> WLENG and clamps DOUT} -1400 -1376 0 0 0.3 0.3 {}
T {input capture} -1400 -700 0 0 0.45 0.45 {layer=7}
C {../../plaquad/xschem/pq_latctl.sym} -800 -500 0 0 {name=xlc }
N -840.0 -540.0 -840.0 -560.0 {}
C {lab_pin.sym} -840.0 -560.0 1 0 {name=l1 sig_type=std_logic lab=VDDP}
N -840.0 -400.0 -840.0 -380.0 {}
C {lab_pin.sym} -840.0 -380.0 3 0 {name=l2 sig_type=std_logic lab=VSS}
N -1300 -500.0 -900.0 -500.0 {}
C {ipin.sym} -1300 -500.0 0 0 {name=p3 lab=CLK}
N -900.0 -480.0 -920.0 -480.0 {}
C {lab_pin.sym} -920.0 -480.0 0 0 {name=l4 sig_type=std_logic lab=LHOLD}
C {../../plaquad/xschem/pq_dlat.sym} -700 -200 0 0 {name=xl_a0 }
N -740.0 -240.0 -740.0 -260.0 {}
C {lab_pin.sym} -740.0 -260.0 1 0 {name=l5 sig_type=std_logic lab=VDDP}
N -740.0 -80.0 -740.0 -60.0 {}
C {lab_pin.sym} -740.0 -60.0 3 0 {name=l6 sig_type=std_logic lab=VSS}
N -1300 -200.0 -800.0 -200.0 {}
C {ipin.sym} -1300 -200.0 0 0 {name=p7 lab=A0}
N -840 -180.0 -800.0 -180.0 {}
N -860 -160.0 -800.0 -160.0 {}
N -600.0 -200.0 -540.0 -200.0 {}
C {lab_pin.sym} -540.0 -200.0 2 0 {name=l8 sig_type=std_logic lab=AL0}
C {../../plaquad/xschem/pq_dlat.sym} -700 40 0 0 {name=xl_a1 }
N -740.0 0.0 -740.0 -20.0 {}
C {lab_pin.sym} -740.0 -20.0 1 0 {name=l9 sig_type=std_logic lab=VDDP}
N -740.0 160.0 -740.0 180.0 {}
C {lab_pin.sym} -740.0 180.0 3 0 {name=l10 sig_type=std_logic lab=VSS}
N -1300 40.0 -800.0 40.0 {}
C {ipin.sym} -1300 40.0 0 0 {name=p11 lab=A1}
N -840 60.0 -800.0 60.0 {}
N -860 80.0 -800.0 80.0 {}
N -600.0 40.0 -540.0 40.0 {}
C {lab_pin.sym} -540.0 40.0 2 0 {name=l12 sig_type=std_logic lab=AL1}
C {../../plaquad/xschem/pq_dlat.sym} -700 280 0 0 {name=xl_a2 }
N -740.0 240.0 -740.0 220.0 {}
C {lab_pin.sym} -740.0 220.0 1 0 {name=l13 sig_type=std_logic lab=VDDP}
N -740.0 400.0 -740.0 420.0 {}
C {lab_pin.sym} -740.0 420.0 3 0 {name=l14 sig_type=std_logic lab=VSS}
N -1300 280.0 -800.0 280.0 {}
C {ipin.sym} -1300 280.0 0 0 {name=p15 lab=A2}
N -840 300.0 -800.0 300.0 {}
N -860 320.0 -800.0 320.0 {}
N -600.0 280.0 -540.0 280.0 {}
C {lab_pin.sym} -540.0 280.0 2 0 {name=l16 sig_type=std_logic lab=AL2}
C {../../plaquad/xschem/pq_dlat.sym} -700 520 0 0 {name=xl_a3 }
N -740.0 480.0 -740.0 460.0 {}
C {lab_pin.sym} -740.0 460.0 1 0 {name=l17 sig_type=std_logic lab=VDDP}
N -740.0 640.0 -740.0 660.0 {}
C {lab_pin.sym} -740.0 660.0 3 0 {name=l18 sig_type=std_logic lab=VSS}
N -1300 520.0 -800.0 520.0 {}
C {ipin.sym} -1300 520.0 0 0 {name=p19 lab=A3}
N -840 540.0 -800.0 540.0 {}
N -860 560.0 -800.0 560.0 {}
N -600.0 520.0 -540.0 520.0 {}
C {lab_pin.sym} -540.0 520.0 2 0 {name=l20 sig_type=std_logic lab=AL3}
C {../../plaquad/xschem/pq_dlat.sym} -700 760 0 0 {name=xl_a4 }
N -740.0 720.0 -740.0 700.0 {}
C {lab_pin.sym} -740.0 700.0 1 0 {name=l21 sig_type=std_logic lab=VDDP}
N -740.0 880.0 -740.0 900.0 {}
C {lab_pin.sym} -740.0 900.0 3 0 {name=l22 sig_type=std_logic lab=VSS}
N -1300 760.0 -800.0 760.0 {}
C {ipin.sym} -1300 760.0 0 0 {name=p23 lab=A4}
N -840 780.0 -800.0 780.0 {}
N -860 800.0 -800.0 800.0 {}
N -600.0 760.0 -540.0 760.0 {}
C {lab_pin.sym} -540.0 760.0 2 0 {name=l24 sig_type=std_logic lab=AL4}
C {../../plaquad/xschem/pq_dlat.sym} -700 1000 0 0 {name=xl_din0 }
N -740.0 960.0 -740.0 940.0 {}
C {lab_pin.sym} -740.0 940.0 1 0 {name=l25 sig_type=std_logic lab=VDDP}
N -740.0 1120.0 -740.0 1140.0 {}
C {lab_pin.sym} -740.0 1140.0 3 0 {name=l26 sig_type=std_logic lab=VSS}
N -1300 1000.0 -800.0 1000.0 {}
C {ipin.sym} -1300 1000.0 0 0 {name=p27 lab=DIN0}
N -840 1020.0 -800.0 1020.0 {}
N -860 1040.0 -800.0 1040.0 {}
N -600.0 1000.0 -540.0 1000.0 {}
C {lab_pin.sym} -540.0 1000.0 2 0 {name=l28 sig_type=std_logic lab=DL0}
C {../../plaquad/xschem/pq_dlat.sym} -700 1240 0 0 {name=xl_din1 }
N -740.0 1200.0 -740.0 1180.0 {}
C {lab_pin.sym} -740.0 1180.0 1 0 {name=l29 sig_type=std_logic lab=VDDP}
N -740.0 1360.0 -740.0 1380.0 {}
C {lab_pin.sym} -740.0 1380.0 3 0 {name=l30 sig_type=std_logic lab=VSS}
N -1300 1240.0 -800.0 1240.0 {}
C {ipin.sym} -1300 1240.0 0 0 {name=p31 lab=DIN1}
N -840 1260.0 -800.0 1260.0 {}
N -860 1280.0 -800.0 1280.0 {}
N -600.0 1240.0 -540.0 1240.0 {}
C {lab_pin.sym} -540.0 1240.0 2 0 {name=l32 sig_type=std_logic lab=DL1}
C {../../plaquad/xschem/pq_dlat.sym} -700 1480 0 0 {name=xl_din2 }
N -740.0 1440.0 -740.0 1420.0 {}
C {lab_pin.sym} -740.0 1420.0 1 0 {name=l33 sig_type=std_logic lab=VDDP}
N -740.0 1600.0 -740.0 1620.0 {}
C {lab_pin.sym} -740.0 1620.0 3 0 {name=l34 sig_type=std_logic lab=VSS}
N -1300 1480.0 -800.0 1480.0 {}
C {ipin.sym} -1300 1480.0 0 0 {name=p35 lab=DIN2}
N -840 1500.0 -800.0 1500.0 {}
N -860 1520.0 -800.0 1520.0 {}
N -600.0 1480.0 -540.0 1480.0 {}
C {lab_pin.sym} -540.0 1480.0 2 0 {name=l36 sig_type=std_logic lab=DL2}
C {../../plaquad/xschem/pq_dlat.sym} -700 1720 0 0 {name=xl_din3 }
N -740.0 1680.0 -740.0 1660.0 {}
C {lab_pin.sym} -740.0 1660.0 1 0 {name=l37 sig_type=std_logic lab=VDDP}
N -740.0 1840.0 -740.0 1860.0 {}
C {lab_pin.sym} -740.0 1860.0 3 0 {name=l38 sig_type=std_logic lab=VSS}
N -1300 1720.0 -800.0 1720.0 {}
C {ipin.sym} -1300 1720.0 0 0 {name=p39 lab=DIN3}
N -840 1740.0 -800.0 1740.0 {}
N -860 1760.0 -800.0 1760.0 {}
N -600.0 1720.0 -540.0 1720.0 {}
C {lab_pin.sym} -540.0 1720.0 2 0 {name=l40 sig_type=std_logic lab=DL3}
C {../../plaquad/xschem/pq_dlat.sym} -700 1960 0 0 {name=xl_din4 }
N -740.0 1920.0 -740.0 1900.0 {}
C {lab_pin.sym} -740.0 1900.0 1 0 {name=l41 sig_type=std_logic lab=VDDP}
N -740.0 2080.0 -740.0 2100.0 {}
C {lab_pin.sym} -740.0 2100.0 3 0 {name=l42 sig_type=std_logic lab=VSS}
N -1300 1960.0 -800.0 1960.0 {}
C {ipin.sym} -1300 1960.0 0 0 {name=p43 lab=DIN4}
N -840 1980.0 -800.0 1980.0 {}
N -860 2000.0 -800.0 2000.0 {}
N -600.0 1960.0 -540.0 1960.0 {}
C {lab_pin.sym} -540.0 1960.0 2 0 {name=l44 sig_type=std_logic lab=DL4}
C {../../plaquad/xschem/pq_dlat.sym} -700 2200 0 0 {name=xl_din5 }
N -740.0 2160.0 -740.0 2140.0 {}
C {lab_pin.sym} -740.0 2140.0 1 0 {name=l45 sig_type=std_logic lab=VDDP}
N -740.0 2320.0 -740.0 2340.0 {}
C {lab_pin.sym} -740.0 2340.0 3 0 {name=l46 sig_type=std_logic lab=VSS}
N -1300 2200.0 -800.0 2200.0 {}
C {ipin.sym} -1300 2200.0 0 0 {name=p47 lab=DIN5}
N -840 2220.0 -800.0 2220.0 {}
N -860 2240.0 -800.0 2240.0 {}
N -600.0 2200.0 -540.0 2200.0 {}
C {lab_pin.sym} -540.0 2200.0 2 0 {name=l48 sig_type=std_logic lab=DL5}
C {../../plaquad/xschem/pq_dlat.sym} -700 2440 0 0 {name=xl_din6 }
N -740.0 2400.0 -740.0 2380.0 {}
C {lab_pin.sym} -740.0 2380.0 1 0 {name=l49 sig_type=std_logic lab=VDDP}
N -740.0 2560.0 -740.0 2580.0 {}
C {lab_pin.sym} -740.0 2580.0 3 0 {name=l50 sig_type=std_logic lab=VSS}
N -1300 2440.0 -800.0 2440.0 {}
C {ipin.sym} -1300 2440.0 0 0 {name=p51 lab=DIN6}
N -840 2460.0 -800.0 2460.0 {}
N -860 2480.0 -800.0 2480.0 {}
N -600.0 2440.0 -540.0 2440.0 {}
C {lab_pin.sym} -540.0 2440.0 2 0 {name=l52 sig_type=std_logic lab=DL6}
C {../../plaquad/xschem/pq_dlat.sym} -700 2680 0 0 {name=xl_din7 }
N -740.0 2640.0 -740.0 2620.0 {}
C {lab_pin.sym} -740.0 2620.0 1 0 {name=l53 sig_type=std_logic lab=VDDP}
N -740.0 2800.0 -740.0 2820.0 {}
C {lab_pin.sym} -740.0 2820.0 3 0 {name=l54 sig_type=std_logic lab=VSS}
N -1300 2680.0 -800.0 2680.0 {}
C {ipin.sym} -1300 2680.0 0 0 {name=p55 lab=DIN7}
N -840 2700.0 -800.0 2700.0 {}
N -860 2720.0 -800.0 2720.0 {}
N -600.0 2680.0 -540.0 2680.0 {}
C {lab_pin.sym} -540.0 2680.0 2 0 {name=l56 sig_type=std_logic lab=DL7}
C {../../plaquad/xschem/pq_dlat.sym} -700 2920 0 0 {name=xl_we }
N -740.0 2880.0 -740.0 2860.0 {}
C {lab_pin.sym} -740.0 2860.0 1 0 {name=l57 sig_type=std_logic lab=VDDP}
N -740.0 3040.0 -740.0 3060.0 {}
C {lab_pin.sym} -740.0 3060.0 3 0 {name=l58 sig_type=std_logic lab=VSS}
N -1300 2920.0 -800.0 2920.0 {}
C {ipin.sym} -1300 2920.0 0 0 {name=p59 lab=WE}
N -840 2940.0 -800.0 2940.0 {}
N -860 2960.0 -800.0 2960.0 {}
N -600.0 2920.0 -540.0 2920.0 {}
C {lab_pin.sym} -540.0 2920.0 2 0 {name=l60 sig_type=std_logic lab=WEL}
C {../../plaquad/xschem/pq_dlat.sym} -700 3160 0 0 {name=xl_ce }
N -740.0 3120.0 -740.0 3100.0 {}
C {lab_pin.sym} -740.0 3100.0 1 0 {name=l61 sig_type=std_logic lab=VDDP}
N -740.0 3280.0 -740.0 3300.0 {}
C {lab_pin.sym} -740.0 3300.0 3 0 {name=l62 sig_type=std_logic lab=VSS}
N -1300 3160.0 -800.0 3160.0 {}
C {ipin.sym} -1300 3160.0 0 0 {name=p63 lab=CE}
N -840 3180.0 -800.0 3180.0 {}
N -860 3200.0 -800.0 3200.0 {}
N -600.0 3160.0 -540.0 3160.0 {}
C {lab_pin.sym} -540.0 3160.0 2 0 {name=l64 sig_type=std_logic lab=CEL}
N -700.0 -500.0 -660.0 -500.0 {}
N -660.0 -500.0 -660.0 -300 {}
N -660.0 -300 -840 -300 {}
N -840 -300 -840 -180.0 {}
N -840 -180.0 -840 60.0 {}
N -840 60.0 -840 300.0 {}
N -840 300.0 -840 540.0 {}
N -840 540.0 -840 780.0 {}
N -840 780.0 -840 1020.0 {}
N -840 1020.0 -840 1260.0 {}
N -840 1260.0 -840 1500.0 {}
N -840 1500.0 -840 1740.0 {}
N -840 1740.0 -840 1980.0 {}
N -840 1980.0 -840 2220.0 {}
N -840 2220.0 -840 2460.0 {}
N -840 2460.0 -840 2700.0 {}
N -840 2700.0 -840 2940.0 {}
N -840 2940.0 -840 3180.0 {}
N -700.0 -480.0 -640.0 -480.0 {}
N -640.0 -480.0 -640.0 -280 {}
N -640.0 -280 -860 -280 {}
N -860 -280 -860 -160.0 {}
N -860 -160.0 -860 80.0 {}
N -860 80.0 -860 320.0 {}
N -860 320.0 -860 560.0 {}
N -860 560.0 -860 800.0 {}
N -860 800.0 -860 1040.0 {}
N -860 1040.0 -860 1280.0 {}
N -860 1280.0 -860 1520.0 {}
N -860 1520.0 -860 1760.0 {}
N -860 1760.0 -860 2000.0 {}
N -860 2000.0 -860 2240.0 {}
N -860 2240.0 -860 2480.0 {}
N -860 2480.0 -860 2720.0 {}
N -860 2720.0 -860 2960.0 {}
N -860 2960.0 -860 3200.0 {}
C {lab_pin.sym} -840 -300 0 0 {name=l65 sig_type=std_logic lab=LG}
C {lab_pin.sym} -700.0 -480.0 2 0 {name=l66 sig_type=std_logic lab=LGB}
C {lab_pin.sym} -700.0 -500.0 2 0 {name=l67 sig_type=std_logic lab=LG}
T {control, column select, power header} 0 -1000 0 0 0.45 0.45 {layer=7}
C {../../control/xschem/control.sym} 300 -800 0 0 {name=xctl }
N 250.0 -840.0 250.0 -860.0 {}
C {lab_pin.sym} 250.0 -860.0 1 0 {name=l68 sig_type=std_logic lab=VDDP}
N 250.0 -600.0 250.0 -580.0 {}
C {lab_pin.sym} 250.0 -580.0 3 0 {name=l69 sig_type=std_logic lab=VSS}
N 190.0 -800.0 170.0 -800.0 {}
C {lab_pin.sym} 170.0 -800.0 0 0 {name=l70 sig_type=std_logic lab=CLK}
N 190.0 -780.0 170.0 -780.0 {}
C {lab_pin.sym} 170.0 -780.0 0 0 {name=l71 sig_type=std_logic lab=CEL}
N 190.0 -760.0 170.0 -760.0 {}
C {lab_pin.sym} 170.0 -760.0 0 0 {name=l72 sig_type=std_logic lab=WEL}
N 410.0 -800.0 430.0 -800.0 {}
C {lab_pin.sym} 430.0 -800.0 2 0 {name=l73 sig_type=std_logic lab=PCHB}
N 410.0 -780.0 430.0 -780.0 {}
C {lab_pin.sym} 430.0 -780.0 2 0 {name=l74 sig_type=std_logic lab=WLEN}
N 410.0 -760.0 430.0 -760.0 {}
C {lab_pin.sym} 430.0 -760.0 2 0 {name=l75 sig_type=std_logic lab=SE}
N 410.0 -740.0 430.0 -740.0 {}
C {lab_pin.sym} 430.0 -740.0 2 0 {name=l76 sig_type=std_logic lab=WEN_DRV}
N 410.0 -720.0 430.0 -720.0 {}
C {lab_pin.sym} 430.0 -720.0 2 0 {name=l77 sig_type=std_logic lab=LHOLD}
N 410.0 -700.0 430.0 -700.0 {}
C {lab_pin.sym} 430.0 -700.0 2 0 {name=l78 sig_type=std_logic lab=RBL}
C {../../plaquad/xschem/pq_colsel.sym} 300 -400 0 0 {name=xcs }
N 260.0 -440.0 260.0 -460.0 {}
C {lab_pin.sym} 260.0 -460.0 1 0 {name=l79 sig_type=std_logic lab=VDDP}
N 260.0 -260.0 260.0 -240.0 {}
C {lab_pin.sym} 260.0 -240.0 3 0 {name=l80 sig_type=std_logic lab=VSS}
N 200.0 -400.0 180.0 -400.0 {}
C {lab_pin.sym} 180.0 -400.0 0 0 {name=l81 sig_type=std_logic lab=AL4}
N 200.0 -380.0 180.0 -380.0 {}
C {lab_pin.sym} 180.0 -380.0 0 0 {name=l82 sig_type=std_logic lab=WEL}
N 400.0 -400.0 420.0 -400.0 {}
C {lab_pin.sym} 420.0 -400.0 2 0 {name=l83 sig_type=std_logic lab=RSELB0}
N 400.0 -380.0 420.0 -380.0 {}
C {lab_pin.sym} 420.0 -380.0 2 0 {name=l84 sig_type=std_logic lab=RSELB1}
N 400.0 -360.0 420.0 -360.0 {}
C {lab_pin.sym} 420.0 -360.0 2 0 {name=l85 sig_type=std_logic lab=WSEL0}
N 400.0 -340.0 420.0 -340.0 {}
C {lab_pin.sym} 420.0 -340.0 2 0 {name=l86 sig_type=std_logic lab=WSEL1}
C {../../header/xschem/header.sym} 1400 -800 0 0 {name=xhdr }
N 1360.0 -840.0 1360.0 -860.0 {}
C {lab_pin.sym} 1360.0 -860.0 1 0 {name=l87 sig_type=std_logic lab=VDD}
N 1360.0 -700.0 1360.0 -680.0 {}
C {lab_pin.sym} 1360.0 -680.0 3 0 {name=l88 sig_type=std_logic lab=VSS}
N 1400.0 -840.0 1400.0 -900.0 {}
N 1400.0 -900.0 1700.0 -900.0 {}
C {iopin.sym} 1700.0 -900.0 0 0 {name=p89 lab=VRET}
N 1100.0 -800.0 1300.0 -800.0 {}
C {ipin.sym} 1100.0 -800.0 0 0 {name=p90 lab=SLEEP}
N 1500.0 -800.0 1580.0 -800.0 {}
C {lab_pin.sym} 1580.0 -800.0 2 0 {name=l91 sig_type=std_logic lab=VDDA}
T {periphery power gate: VDDP (every block but the header), WLENG, DOUT clamps} 1900 -1560 0 0 0.45 0.45 {layer=7}
C {../../pgate/xschem/pgate.sym} 2200 -1400 0 0 {name=xpg }
N 2160 -1440 2160 -1460 {}
C {lab_pin.sym} 2160 -1460 1 0 {name=l301 sig_type=std_logic lab=VDD}
N 2160 -1120 2160 -1100 {}
C {lab_pin.sym} 2160 -1100 3 0 {name=l302 sig_type=std_logic lab=VSS}
N 2100 -1400 2040 -1400 {}
C {lab_pin.sym} 2040 -1400 0 0 {name=l303 sig_type=std_logic lab=SLEEP}
N 2100 -1360 2040 -1360 {}
C {lab_pin.sym} 2040 -1360 0 0 {name=l304 sig_type=std_logic lab=WLEN}
N 2300 -1400 2360 -1400 {}
C {lab_pin.sym} 2360 -1400 2 0 {name=l305 sig_type=std_logic lab=WLENG}
N 2300 -1360 2360 -1360 {}
C {lab_pin.sym} 2360 -1360 2 0 {name=l306 sig_type=std_logic lab=DOUT0}
N 2300 -1340 2360 -1340 {}
C {lab_pin.sym} 2360 -1340 2 0 {name=l307 sig_type=std_logic lab=DOUT1}
N 2300 -1320 2360 -1320 {}
C {lab_pin.sym} 2360 -1320 2 0 {name=l308 sig_type=std_logic lab=DOUT2}
N 2300 -1300 2360 -1300 {}
C {lab_pin.sym} 2360 -1300 2 0 {name=l309 sig_type=std_logic lab=DOUT3}
N 2300 -1280 2360 -1280 {}
C {lab_pin.sym} 2360 -1280 2 0 {name=l310 sig_type=std_logic lab=DOUT4}
N 2300 -1260 2360 -1260 {}
C {lab_pin.sym} 2360 -1260 2 0 {name=l311 sig_type=std_logic lab=DOUT5}
N 2300 -1240 2360 -1240 {}
C {lab_pin.sym} 2360 -1240 2 0 {name=l312 sig_type=std_logic lab=DOUT6}
N 2300 -1220 2360 -1220 {}
C {lab_pin.sym} 2360 -1220 2 0 {name=l313 sig_type=std_logic lab=DOUT7}
N 2300 -1180 2360 -1180 {}
C {lab_pin.sym} 2360 -1180 2 0 {name=l314 sig_type=std_logic lab=VDDP}
T {row decoder and 16 x 16 array} 1300 -200 0 0 0.45 0.45 {layer=7}
C {../../rowdec/xschem/rowdec.sym} 1400 0 0 0 {name=xdec }
N 1360.0 -40.0 1360.0 -60.0 {}
C {lab_pin.sym} 1360.0 -60.0 1 0 {name=l92 sig_type=std_logic lab=VDDP}
N 1360.0 400.0 1360.0 420.0 {}
C {lab_pin.sym} 1360.0 420.0 3 0 {name=l93 sig_type=std_logic lab=VSS}
N 1300.0 0.0 1280.0 0.0 {}
C {lab_pin.sym} 1280.0 0.0 0 0 {name=l94 sig_type=std_logic lab=AL0}
N 1300.0 20.0 1280.0 20.0 {}
C {lab_pin.sym} 1280.0 20.0 0 0 {name=l95 sig_type=std_logic lab=AL1}
N 1300.0 40.0 1280.0 40.0 {}
C {lab_pin.sym} 1280.0 40.0 0 0 {name=l96 sig_type=std_logic lab=AL2}
N 1300.0 60.0 1280.0 60.0 {}
C {lab_pin.sym} 1280.0 60.0 0 0 {name=l97 sig_type=std_logic lab=AL3}
N 1300.0 80.0 1280.0 80.0 {}
C {lab_pin.sym} 1280.0 80.0 0 0 {name=l98 sig_type=std_logic lab=WLENG}
C {../../array/xschem/array.sym} 2000 0 0 0 {name=xarr }
N 1500.0 0.0 1900.0 0.0 {}
C {lab_pin.sym} 1900.0 0.0 0 0 {name=l99 sig_type=std_logic lab=WL0}
N 1500.0 20.0 1900.0 20.0 {}
C {lab_pin.sym} 1900.0 20.0 0 0 {name=l100 sig_type=std_logic lab=WL1}
N 1500.0 40.0 1900.0 40.0 {}
C {lab_pin.sym} 1900.0 40.0 0 0 {name=l101 sig_type=std_logic lab=WL2}
N 1500.0 60.0 1900.0 60.0 {}
C {lab_pin.sym} 1900.0 60.0 0 0 {name=l102 sig_type=std_logic lab=WL3}
N 1500.0 80.0 1900.0 80.0 {}
C {lab_pin.sym} 1900.0 80.0 0 0 {name=l103 sig_type=std_logic lab=WL4}
N 1500.0 100.0 1900.0 100.0 {}
C {lab_pin.sym} 1900.0 100.0 0 0 {name=l104 sig_type=std_logic lab=WL5}
N 1500.0 120.0 1900.0 120.0 {}
C {lab_pin.sym} 1900.0 120.0 0 0 {name=l105 sig_type=std_logic lab=WL6}
N 1500.0 140.0 1900.0 140.0 {}
C {lab_pin.sym} 1900.0 140.0 0 0 {name=l106 sig_type=std_logic lab=WL7}
N 1500.0 160.0 1900.0 160.0 {}
C {lab_pin.sym} 1900.0 160.0 0 0 {name=l107 sig_type=std_logic lab=WL8}
N 1500.0 180.0 1900.0 180.0 {}
C {lab_pin.sym} 1900.0 180.0 0 0 {name=l108 sig_type=std_logic lab=WL9}
N 1500.0 200.0 1900.0 200.0 {}
C {lab_pin.sym} 1900.0 200.0 0 0 {name=l109 sig_type=std_logic lab=WL10}
N 1500.0 220.0 1900.0 220.0 {}
C {lab_pin.sym} 1900.0 220.0 0 0 {name=l110 sig_type=std_logic lab=WL11}
N 1500.0 240.0 1900.0 240.0 {}
C {lab_pin.sym} 1900.0 240.0 0 0 {name=l111 sig_type=std_logic lab=WL12}
N 1500.0 260.0 1900.0 260.0 {}
C {lab_pin.sym} 1900.0 260.0 0 0 {name=l112 sig_type=std_logic lab=WL13}
N 1500.0 280.0 1900.0 280.0 {}
C {lab_pin.sym} 1900.0 280.0 0 0 {name=l113 sig_type=std_logic lab=WL14}
N 1500.0 300.0 1900.0 300.0 {}
C {lab_pin.sym} 1900.0 300.0 0 0 {name=l114 sig_type=std_logic lab=WL15}
N 2100.0 640.0 2160.0 640.0 {}
C {lab_pin.sym} 2160.0 640.0 2 0 {name=l115 sig_type=std_logic lab=VDDA}
N 2100.0 660.0 2120.0 660.0 {}
N 2120.0 660.0 2120.0 680.0 {}
C {lab_pin.sym} 2120.0 680.0 3 0 {name=l116 sig_type=std_logic lab=VSS}
T {8 bit slices: colpath b (array columns 2b, 2b+1) -> senseamp b -> output latch b;  bitlines BL0..15 / BLN0..15 fanned out from the array} 2200 820 0 0 0.45 0.45 {layer=7}
C {../../colpath/xschem/colpath.sym} 2500 1300 0 0 {name=xcp0 }
N 2580.0 1260.0 2580.0 1240.0 {}
C {lab_pin.sym} 2580.0 1240.0 1 0 {name=l117 sig_type=std_logic lab=VDDP}
N 2420.0 1520.0 2420.0 1540.0 {}
C {lab_pin.sym} 2420.0 1540.0 3 0 {name=l118 sig_type=std_logic lab=VSS}
N 2360.0 1300.0 2340.0 1300.0 {}
N 2340.0 1300.0 2340.0 980 {}
N 2360.0 1320.0 2320.0 1320.0 {}
N 2320.0 1320.0 2320.0 1000 {}
N 2360.0 1340.0 2300.0 1340.0 {}
N 2300.0 1340.0 2300.0 1020 {}
N 2360.0 1360.0 2280.0 1360.0 {}
N 2280.0 1360.0 2280.0 1040 {}
N 2360.0 1380.0 2260.0 1380.0 {}
N 2260.0 1380.0 2260.0 1060 {}
N 2360.0 1400.0 2240.0 1400.0 {}
N 2240.0 1400.0 2240.0 1080 {}
N 2360.0 1420.0 2340.0 1420.0 {}
C {lab_pin.sym} 2340.0 1420.0 0 0 {name=l119 sig_type=std_logic lab=DL0}
C {../../senseamp/xschem/senseamp.sym} 2820 1280 0 0 {name=xsa0 }
N 2780.0 1240.0 2780.0 1220.0 {}
C {lab_pin.sym} 2780.0 1220.0 1 0 {name=l120 sig_type=std_logic lab=VDDP}
N 2780.0 1420.0 2780.0 1440.0 {}
C {lab_pin.sym} 2780.0 1440.0 3 0 {name=l121 sig_type=std_logic lab=VSS}
N 2640.0 1300.0 2720.0 1300.0 {}
C {lab_pin.sym} 2640.0 1300.0 2 0 {name=l122 sig_type=std_logic lab=SAIN0}
N 2640.0 1320.0 2720.0 1320.0 {}
C {lab_pin.sym} 2640.0 1320.0 2 0 {name=l123 sig_type=std_logic lab=SAINB0}
N 2720.0 1280.0 2700.0 1280.0 {}
N 2700.0 1280.0 2700.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 3140 1280 0 0 {name=xol0 }
N 3100.0 1240.0 3100.0 1220.0 {}
C {lab_pin.sym} 3100.0 1220.0 1 0 {name=l124 sig_type=std_logic lab=VDDP}
N 3100.0 1380.0 3100.0 1400.0 {}
C {lab_pin.sym} 3100.0 1400.0 3 0 {name=l125 sig_type=std_logic lab=VSS}
N 2920.0 1280.0 3040.0 1280.0 {}
C {lab_pin.sym} 2920.0 1280.0 2 0 {name=l126 sig_type=std_logic lab=SAQ0}
N 2920.0 1300.0 3040.0 1300.0 {}
C {lab_pin.sym} 2920.0 1300.0 2 0 {name=l127 sig_type=std_logic lab=SAQB0}
N 3240.0 1280.0 3340.0 1280.0 {}
C {opin.sym} 3340.0 1280.0 0 0 {name=p128 lab=DOUT0}
C {../../colpath/xschem/colpath.sym} 3700 1300 0 0 {name=xcp1 }
N 3780.0 1260.0 3780.0 1240.0 {}
C {lab_pin.sym} 3780.0 1240.0 1 0 {name=l129 sig_type=std_logic lab=VDDP}
N 3620.0 1520.0 3620.0 1540.0 {}
C {lab_pin.sym} 3620.0 1540.0 3 0 {name=l130 sig_type=std_logic lab=VSS}
N 3560.0 1300.0 3540.0 1300.0 {}
N 3540.0 1300.0 3540.0 980 {}
N 3560.0 1320.0 3520.0 1320.0 {}
N 3520.0 1320.0 3520.0 1000 {}
N 3560.0 1340.0 3500.0 1340.0 {}
N 3500.0 1340.0 3500.0 1020 {}
N 3560.0 1360.0 3480.0 1360.0 {}
N 3480.0 1360.0 3480.0 1040 {}
N 3560.0 1380.0 3460.0 1380.0 {}
N 3460.0 1380.0 3460.0 1060 {}
N 3560.0 1400.0 3440.0 1400.0 {}
N 3440.0 1400.0 3440.0 1080 {}
N 3560.0 1420.0 3540.0 1420.0 {}
C {lab_pin.sym} 3540.0 1420.0 0 0 {name=l131 sig_type=std_logic lab=DL1}
C {../../senseamp/xschem/senseamp.sym} 4020 1280 0 0 {name=xsa1 }
N 3980.0 1240.0 3980.0 1220.0 {}
C {lab_pin.sym} 3980.0 1220.0 1 0 {name=l132 sig_type=std_logic lab=VDDP}
N 3980.0 1420.0 3980.0 1440.0 {}
C {lab_pin.sym} 3980.0 1440.0 3 0 {name=l133 sig_type=std_logic lab=VSS}
N 3840.0 1300.0 3920.0 1300.0 {}
C {lab_pin.sym} 3840.0 1300.0 2 0 {name=l134 sig_type=std_logic lab=SAIN1}
N 3840.0 1320.0 3920.0 1320.0 {}
C {lab_pin.sym} 3840.0 1320.0 2 0 {name=l135 sig_type=std_logic lab=SAINB1}
N 3920.0 1280.0 3900.0 1280.0 {}
N 3900.0 1280.0 3900.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 4340 1280 0 0 {name=xol1 }
N 4300.0 1240.0 4300.0 1220.0 {}
C {lab_pin.sym} 4300.0 1220.0 1 0 {name=l136 sig_type=std_logic lab=VDDP}
N 4300.0 1380.0 4300.0 1400.0 {}
C {lab_pin.sym} 4300.0 1400.0 3 0 {name=l137 sig_type=std_logic lab=VSS}
N 4120.0 1280.0 4240.0 1280.0 {}
C {lab_pin.sym} 4120.0 1280.0 2 0 {name=l138 sig_type=std_logic lab=SAQ1}
N 4120.0 1300.0 4240.0 1300.0 {}
C {lab_pin.sym} 4120.0 1300.0 2 0 {name=l139 sig_type=std_logic lab=SAQB1}
N 4440.0 1280.0 4540.0 1280.0 {}
C {opin.sym} 4540.0 1280.0 0 0 {name=p140 lab=DOUT1}
C {../../colpath/xschem/colpath.sym} 4900 1300 0 0 {name=xcp2 }
N 4980.0 1260.0 4980.0 1240.0 {}
C {lab_pin.sym} 4980.0 1240.0 1 0 {name=l141 sig_type=std_logic lab=VDDP}
N 4820.0 1520.0 4820.0 1540.0 {}
C {lab_pin.sym} 4820.0 1540.0 3 0 {name=l142 sig_type=std_logic lab=VSS}
N 4760.0 1300.0 4740.0 1300.0 {}
N 4740.0 1300.0 4740.0 980 {}
N 4760.0 1320.0 4720.0 1320.0 {}
N 4720.0 1320.0 4720.0 1000 {}
N 4760.0 1340.0 4700.0 1340.0 {}
N 4700.0 1340.0 4700.0 1020 {}
N 4760.0 1360.0 4680.0 1360.0 {}
N 4680.0 1360.0 4680.0 1040 {}
N 4760.0 1380.0 4660.0 1380.0 {}
N 4660.0 1380.0 4660.0 1060 {}
N 4760.0 1400.0 4640.0 1400.0 {}
N 4640.0 1400.0 4640.0 1080 {}
N 4760.0 1420.0 4740.0 1420.0 {}
C {lab_pin.sym} 4740.0 1420.0 0 0 {name=l143 sig_type=std_logic lab=DL2}
C {../../senseamp/xschem/senseamp.sym} 5220 1280 0 0 {name=xsa2 }
N 5180.0 1240.0 5180.0 1220.0 {}
C {lab_pin.sym} 5180.0 1220.0 1 0 {name=l144 sig_type=std_logic lab=VDDP}
N 5180.0 1420.0 5180.0 1440.0 {}
C {lab_pin.sym} 5180.0 1440.0 3 0 {name=l145 sig_type=std_logic lab=VSS}
N 5040.0 1300.0 5120.0 1300.0 {}
C {lab_pin.sym} 5040.0 1300.0 2 0 {name=l146 sig_type=std_logic lab=SAIN2}
N 5040.0 1320.0 5120.0 1320.0 {}
C {lab_pin.sym} 5040.0 1320.0 2 0 {name=l147 sig_type=std_logic lab=SAINB2}
N 5120.0 1280.0 5100.0 1280.0 {}
N 5100.0 1280.0 5100.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 5540 1280 0 0 {name=xol2 }
N 5500.0 1240.0 5500.0 1220.0 {}
C {lab_pin.sym} 5500.0 1220.0 1 0 {name=l148 sig_type=std_logic lab=VDDP}
N 5500.0 1380.0 5500.0 1400.0 {}
C {lab_pin.sym} 5500.0 1400.0 3 0 {name=l149 sig_type=std_logic lab=VSS}
N 5320.0 1280.0 5440.0 1280.0 {}
C {lab_pin.sym} 5320.0 1280.0 2 0 {name=l150 sig_type=std_logic lab=SAQ2}
N 5320.0 1300.0 5440.0 1300.0 {}
C {lab_pin.sym} 5320.0 1300.0 2 0 {name=l151 sig_type=std_logic lab=SAQB2}
N 5640.0 1280.0 5740.0 1280.0 {}
C {opin.sym} 5740.0 1280.0 0 0 {name=p152 lab=DOUT2}
C {../../colpath/xschem/colpath.sym} 6100 1300 0 0 {name=xcp3 }
N 6180.0 1260.0 6180.0 1240.0 {}
C {lab_pin.sym} 6180.0 1240.0 1 0 {name=l153 sig_type=std_logic lab=VDDP}
N 6020.0 1520.0 6020.0 1540.0 {}
C {lab_pin.sym} 6020.0 1540.0 3 0 {name=l154 sig_type=std_logic lab=VSS}
N 5960.0 1300.0 5940.0 1300.0 {}
N 5940.0 1300.0 5940.0 980 {}
N 5960.0 1320.0 5920.0 1320.0 {}
N 5920.0 1320.0 5920.0 1000 {}
N 5960.0 1340.0 5900.0 1340.0 {}
N 5900.0 1340.0 5900.0 1020 {}
N 5960.0 1360.0 5880.0 1360.0 {}
N 5880.0 1360.0 5880.0 1040 {}
N 5960.0 1380.0 5860.0 1380.0 {}
N 5860.0 1380.0 5860.0 1060 {}
N 5960.0 1400.0 5840.0 1400.0 {}
N 5840.0 1400.0 5840.0 1080 {}
N 5960.0 1420.0 5940.0 1420.0 {}
C {lab_pin.sym} 5940.0 1420.0 0 0 {name=l155 sig_type=std_logic lab=DL3}
C {../../senseamp/xschem/senseamp.sym} 6420 1280 0 0 {name=xsa3 }
N 6380.0 1240.0 6380.0 1220.0 {}
C {lab_pin.sym} 6380.0 1220.0 1 0 {name=l156 sig_type=std_logic lab=VDDP}
N 6380.0 1420.0 6380.0 1440.0 {}
C {lab_pin.sym} 6380.0 1440.0 3 0 {name=l157 sig_type=std_logic lab=VSS}
N 6240.0 1300.0 6320.0 1300.0 {}
C {lab_pin.sym} 6240.0 1300.0 2 0 {name=l158 sig_type=std_logic lab=SAIN3}
N 6240.0 1320.0 6320.0 1320.0 {}
C {lab_pin.sym} 6240.0 1320.0 2 0 {name=l159 sig_type=std_logic lab=SAINB3}
N 6320.0 1280.0 6300.0 1280.0 {}
N 6300.0 1280.0 6300.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 6740 1280 0 0 {name=xol3 }
N 6700.0 1240.0 6700.0 1220.0 {}
C {lab_pin.sym} 6700.0 1220.0 1 0 {name=l160 sig_type=std_logic lab=VDDP}
N 6700.0 1380.0 6700.0 1400.0 {}
C {lab_pin.sym} 6700.0 1400.0 3 0 {name=l161 sig_type=std_logic lab=VSS}
N 6520.0 1280.0 6640.0 1280.0 {}
C {lab_pin.sym} 6520.0 1280.0 2 0 {name=l162 sig_type=std_logic lab=SAQ3}
N 6520.0 1300.0 6640.0 1300.0 {}
C {lab_pin.sym} 6520.0 1300.0 2 0 {name=l163 sig_type=std_logic lab=SAQB3}
N 6840.0 1280.0 6940.0 1280.0 {}
C {opin.sym} 6940.0 1280.0 0 0 {name=p164 lab=DOUT3}
C {../../colpath/xschem/colpath.sym} 7300 1300 0 0 {name=xcp4 }
N 7380.0 1260.0 7380.0 1240.0 {}
C {lab_pin.sym} 7380.0 1240.0 1 0 {name=l165 sig_type=std_logic lab=VDDP}
N 7220.0 1520.0 7220.0 1540.0 {}
C {lab_pin.sym} 7220.0 1540.0 3 0 {name=l166 sig_type=std_logic lab=VSS}
N 7160.0 1300.0 7140.0 1300.0 {}
N 7140.0 1300.0 7140.0 980 {}
N 7160.0 1320.0 7120.0 1320.0 {}
N 7120.0 1320.0 7120.0 1000 {}
N 7160.0 1340.0 7100.0 1340.0 {}
N 7100.0 1340.0 7100.0 1020 {}
N 7160.0 1360.0 7080.0 1360.0 {}
N 7080.0 1360.0 7080.0 1040 {}
N 7160.0 1380.0 7060.0 1380.0 {}
N 7060.0 1380.0 7060.0 1060 {}
N 7160.0 1400.0 7040.0 1400.0 {}
N 7040.0 1400.0 7040.0 1080 {}
N 7160.0 1420.0 7140.0 1420.0 {}
C {lab_pin.sym} 7140.0 1420.0 0 0 {name=l167 sig_type=std_logic lab=DL4}
C {../../senseamp/xschem/senseamp.sym} 7620 1280 0 0 {name=xsa4 }
N 7580.0 1240.0 7580.0 1220.0 {}
C {lab_pin.sym} 7580.0 1220.0 1 0 {name=l168 sig_type=std_logic lab=VDDP}
N 7580.0 1420.0 7580.0 1440.0 {}
C {lab_pin.sym} 7580.0 1440.0 3 0 {name=l169 sig_type=std_logic lab=VSS}
N 7440.0 1300.0 7520.0 1300.0 {}
C {lab_pin.sym} 7440.0 1300.0 2 0 {name=l170 sig_type=std_logic lab=SAIN4}
N 7440.0 1320.0 7520.0 1320.0 {}
C {lab_pin.sym} 7440.0 1320.0 2 0 {name=l171 sig_type=std_logic lab=SAINB4}
N 7520.0 1280.0 7500.0 1280.0 {}
N 7500.0 1280.0 7500.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 7940 1280 0 0 {name=xol4 }
N 7900.0 1240.0 7900.0 1220.0 {}
C {lab_pin.sym} 7900.0 1220.0 1 0 {name=l172 sig_type=std_logic lab=VDDP}
N 7900.0 1380.0 7900.0 1400.0 {}
C {lab_pin.sym} 7900.0 1400.0 3 0 {name=l173 sig_type=std_logic lab=VSS}
N 7720.0 1280.0 7840.0 1280.0 {}
C {lab_pin.sym} 7720.0 1280.0 2 0 {name=l174 sig_type=std_logic lab=SAQ4}
N 7720.0 1300.0 7840.0 1300.0 {}
C {lab_pin.sym} 7720.0 1300.0 2 0 {name=l175 sig_type=std_logic lab=SAQB4}
N 8040.0 1280.0 8140.0 1280.0 {}
C {opin.sym} 8140.0 1280.0 0 0 {name=p176 lab=DOUT4}
C {../../colpath/xschem/colpath.sym} 8500 1300 0 0 {name=xcp5 }
N 8580.0 1260.0 8580.0 1240.0 {}
C {lab_pin.sym} 8580.0 1240.0 1 0 {name=l177 sig_type=std_logic lab=VDDP}
N 8420.0 1520.0 8420.0 1540.0 {}
C {lab_pin.sym} 8420.0 1540.0 3 0 {name=l178 sig_type=std_logic lab=VSS}
N 8360.0 1300.0 8340.0 1300.0 {}
N 8340.0 1300.0 8340.0 980 {}
N 8360.0 1320.0 8320.0 1320.0 {}
N 8320.0 1320.0 8320.0 1000 {}
N 8360.0 1340.0 8300.0 1340.0 {}
N 8300.0 1340.0 8300.0 1020 {}
N 8360.0 1360.0 8280.0 1360.0 {}
N 8280.0 1360.0 8280.0 1040 {}
N 8360.0 1380.0 8260.0 1380.0 {}
N 8260.0 1380.0 8260.0 1060 {}
N 8360.0 1400.0 8240.0 1400.0 {}
N 8240.0 1400.0 8240.0 1080 {}
N 8360.0 1420.0 8340.0 1420.0 {}
C {lab_pin.sym} 8340.0 1420.0 0 0 {name=l179 sig_type=std_logic lab=DL5}
C {../../senseamp/xschem/senseamp.sym} 8820 1280 0 0 {name=xsa5 }
N 8780.0 1240.0 8780.0 1220.0 {}
C {lab_pin.sym} 8780.0 1220.0 1 0 {name=l180 sig_type=std_logic lab=VDDP}
N 8780.0 1420.0 8780.0 1440.0 {}
C {lab_pin.sym} 8780.0 1440.0 3 0 {name=l181 sig_type=std_logic lab=VSS}
N 8640.0 1300.0 8720.0 1300.0 {}
C {lab_pin.sym} 8640.0 1300.0 2 0 {name=l182 sig_type=std_logic lab=SAIN5}
N 8640.0 1320.0 8720.0 1320.0 {}
C {lab_pin.sym} 8640.0 1320.0 2 0 {name=l183 sig_type=std_logic lab=SAINB5}
N 8720.0 1280.0 8700.0 1280.0 {}
N 8700.0 1280.0 8700.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 9140 1280 0 0 {name=xol5 }
N 9100.0 1240.0 9100.0 1220.0 {}
C {lab_pin.sym} 9100.0 1220.0 1 0 {name=l184 sig_type=std_logic lab=VDDP}
N 9100.0 1380.0 9100.0 1400.0 {}
C {lab_pin.sym} 9100.0 1400.0 3 0 {name=l185 sig_type=std_logic lab=VSS}
N 8920.0 1280.0 9040.0 1280.0 {}
C {lab_pin.sym} 8920.0 1280.0 2 0 {name=l186 sig_type=std_logic lab=SAQ5}
N 8920.0 1300.0 9040.0 1300.0 {}
C {lab_pin.sym} 8920.0 1300.0 2 0 {name=l187 sig_type=std_logic lab=SAQB5}
N 9240.0 1280.0 9340.0 1280.0 {}
C {opin.sym} 9340.0 1280.0 0 0 {name=p188 lab=DOUT5}
C {../../colpath/xschem/colpath.sym} 9700 1300 0 0 {name=xcp6 }
N 9780.0 1260.0 9780.0 1240.0 {}
C {lab_pin.sym} 9780.0 1240.0 1 0 {name=l189 sig_type=std_logic lab=VDDP}
N 9620.0 1520.0 9620.0 1540.0 {}
C {lab_pin.sym} 9620.0 1540.0 3 0 {name=l190 sig_type=std_logic lab=VSS}
N 9560.0 1300.0 9540.0 1300.0 {}
N 9540.0 1300.0 9540.0 980 {}
N 9560.0 1320.0 9520.0 1320.0 {}
N 9520.0 1320.0 9520.0 1000 {}
N 9560.0 1340.0 9500.0 1340.0 {}
N 9500.0 1340.0 9500.0 1020 {}
N 9560.0 1360.0 9480.0 1360.0 {}
N 9480.0 1360.0 9480.0 1040 {}
N 9560.0 1380.0 9460.0 1380.0 {}
N 9460.0 1380.0 9460.0 1060 {}
N 9560.0 1400.0 9440.0 1400.0 {}
N 9440.0 1400.0 9440.0 1080 {}
N 9560.0 1420.0 9540.0 1420.0 {}
C {lab_pin.sym} 9540.0 1420.0 0 0 {name=l191 sig_type=std_logic lab=DL6}
C {../../senseamp/xschem/senseamp.sym} 10020 1280 0 0 {name=xsa6 }
N 9980.0 1240.0 9980.0 1220.0 {}
C {lab_pin.sym} 9980.0 1220.0 1 0 {name=l192 sig_type=std_logic lab=VDDP}
N 9980.0 1420.0 9980.0 1440.0 {}
C {lab_pin.sym} 9980.0 1440.0 3 0 {name=l193 sig_type=std_logic lab=VSS}
N 9840.0 1300.0 9920.0 1300.0 {}
C {lab_pin.sym} 9840.0 1300.0 2 0 {name=l194 sig_type=std_logic lab=SAIN6}
N 9840.0 1320.0 9920.0 1320.0 {}
C {lab_pin.sym} 9840.0 1320.0 2 0 {name=l195 sig_type=std_logic lab=SAINB6}
N 9920.0 1280.0 9900.0 1280.0 {}
N 9900.0 1280.0 9900.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 10340 1280 0 0 {name=xol6 }
N 10300.0 1240.0 10300.0 1220.0 {}
C {lab_pin.sym} 10300.0 1220.0 1 0 {name=l196 sig_type=std_logic lab=VDDP}
N 10300.0 1380.0 10300.0 1400.0 {}
C {lab_pin.sym} 10300.0 1400.0 3 0 {name=l197 sig_type=std_logic lab=VSS}
N 10120.0 1280.0 10240.0 1280.0 {}
C {lab_pin.sym} 10120.0 1280.0 2 0 {name=l198 sig_type=std_logic lab=SAQ6}
N 10120.0 1300.0 10240.0 1300.0 {}
C {lab_pin.sym} 10120.0 1300.0 2 0 {name=l199 sig_type=std_logic lab=SAQB6}
N 10440.0 1280.0 10540.0 1280.0 {}
C {opin.sym} 10540.0 1280.0 0 0 {name=p200 lab=DOUT6}
C {../../colpath/xschem/colpath.sym} 10900 1300 0 0 {name=xcp7 }
N 10980.0 1260.0 10980.0 1240.0 {}
C {lab_pin.sym} 10980.0 1240.0 1 0 {name=l201 sig_type=std_logic lab=VDDP}
N 10820.0 1520.0 10820.0 1540.0 {}
C {lab_pin.sym} 10820.0 1540.0 3 0 {name=l202 sig_type=std_logic lab=VSS}
N 10760.0 1300.0 10740.0 1300.0 {}
N 10740.0 1300.0 10740.0 980 {}
N 10760.0 1320.0 10720.0 1320.0 {}
N 10720.0 1320.0 10720.0 1000 {}
N 10760.0 1340.0 10700.0 1340.0 {}
N 10700.0 1340.0 10700.0 1020 {}
N 10760.0 1360.0 10680.0 1360.0 {}
N 10680.0 1360.0 10680.0 1040 {}
N 10760.0 1380.0 10660.0 1380.0 {}
N 10660.0 1380.0 10660.0 1060 {}
N 10760.0 1400.0 10640.0 1400.0 {}
N 10640.0 1400.0 10640.0 1080 {}
N 10760.0 1420.0 10740.0 1420.0 {}
C {lab_pin.sym} 10740.0 1420.0 0 0 {name=l203 sig_type=std_logic lab=DL7}
C {../../senseamp/xschem/senseamp.sym} 11220 1280 0 0 {name=xsa7 }
N 11180.0 1240.0 11180.0 1220.0 {}
C {lab_pin.sym} 11180.0 1220.0 1 0 {name=l204 sig_type=std_logic lab=VDDP}
N 11180.0 1420.0 11180.0 1440.0 {}
C {lab_pin.sym} 11180.0 1440.0 3 0 {name=l205 sig_type=std_logic lab=VSS}
N 11040.0 1300.0 11120.0 1300.0 {}
C {lab_pin.sym} 11040.0 1300.0 2 0 {name=l206 sig_type=std_logic lab=SAIN7}
N 11040.0 1320.0 11120.0 1320.0 {}
C {lab_pin.sym} 11040.0 1320.0 2 0 {name=l207 sig_type=std_logic lab=SAINB7}
N 11120.0 1280.0 11100.0 1280.0 {}
N 11100.0 1280.0 11100.0 1100 {}
C {../../plaquad/xschem/pq_outlat.sym} 11540 1280 0 0 {name=xol7 }
N 11500.0 1240.0 11500.0 1220.0 {}
C {lab_pin.sym} 11500.0 1220.0 1 0 {name=l208 sig_type=std_logic lab=VDDP}
N 11500.0 1380.0 11500.0 1400.0 {}
C {lab_pin.sym} 11500.0 1400.0 3 0 {name=l209 sig_type=std_logic lab=VSS}
N 11320.0 1280.0 11440.0 1280.0 {}
C {lab_pin.sym} 11320.0 1280.0 2 0 {name=l210 sig_type=std_logic lab=SAQ7}
N 11320.0 1300.0 11440.0 1300.0 {}
C {lab_pin.sym} 11320.0 1300.0 2 0 {name=l211 sig_type=std_logic lab=SAQB7}
N 11640.0 1280.0 11740.0 1280.0 {}
C {opin.sym} 11740.0 1280.0 0 0 {name=p212 lab=DOUT7}
N 2200 980 2340.0 980 {}
N 2340.0 980 3540.0 980 {}
N 3540.0 980 4740.0 980 {}
N 4740.0 980 5940.0 980 {}
N 5940.0 980 7140.0 980 {}
N 7140.0 980 8340.0 980 {}
N 8340.0 980 9540.0 980 {}
N 9540.0 980 10740.0 980 {}
C {lab_pin.sym} 2200 980 0 0 {name=l213 sig_type=std_logic lab=PCHB}
N 2200 1000 2320.0 1000 {}
N 2320.0 1000 3520.0 1000 {}
N 3520.0 1000 4720.0 1000 {}
N 4720.0 1000 5920.0 1000 {}
N 5920.0 1000 7120.0 1000 {}
N 7120.0 1000 8320.0 1000 {}
N 8320.0 1000 9520.0 1000 {}
N 9520.0 1000 10720.0 1000 {}
C {lab_pin.sym} 2200 1000 0 0 {name=l214 sig_type=std_logic lab=RSELB0}
N 2200 1020 2300.0 1020 {}
N 2300.0 1020 3500.0 1020 {}
N 3500.0 1020 4700.0 1020 {}
N 4700.0 1020 5900.0 1020 {}
N 5900.0 1020 7100.0 1020 {}
N 7100.0 1020 8300.0 1020 {}
N 8300.0 1020 9500.0 1020 {}
N 9500.0 1020 10700.0 1020 {}
C {lab_pin.sym} 2200 1020 0 0 {name=l215 sig_type=std_logic lab=RSELB1}
N 2200 1040 2280.0 1040 {}
N 2280.0 1040 3480.0 1040 {}
N 3480.0 1040 4680.0 1040 {}
N 4680.0 1040 5880.0 1040 {}
N 5880.0 1040 7080.0 1040 {}
N 7080.0 1040 8280.0 1040 {}
N 8280.0 1040 9480.0 1040 {}
N 9480.0 1040 10680.0 1040 {}
C {lab_pin.sym} 2200 1040 0 0 {name=l216 sig_type=std_logic lab=WSEL0}
N 2200 1060 2260.0 1060 {}
N 2260.0 1060 3460.0 1060 {}
N 3460.0 1060 4660.0 1060 {}
N 4660.0 1060 5860.0 1060 {}
N 5860.0 1060 7060.0 1060 {}
N 7060.0 1060 8260.0 1060 {}
N 8260.0 1060 9460.0 1060 {}
N 9460.0 1060 10660.0 1060 {}
C {lab_pin.sym} 2200 1060 0 0 {name=l217 sig_type=std_logic lab=WSEL1}
N 2200 1080 2240.0 1080 {}
N 2240.0 1080 3440.0 1080 {}
N 3440.0 1080 4640.0 1080 {}
N 4640.0 1080 5840.0 1080 {}
N 5840.0 1080 7040.0 1080 {}
N 7040.0 1080 8240.0 1080 {}
N 8240.0 1080 9440.0 1080 {}
N 9440.0 1080 10640.0 1080 {}
C {lab_pin.sym} 2200 1080 0 0 {name=l218 sig_type=std_logic lab=WEN_DRV}
N 2200 1100 2700.0 1100 {}
N 2700.0 1100 3900.0 1100 {}
N 3900.0 1100 5100.0 1100 {}
N 5100.0 1100 6300.0 1100 {}
N 6300.0 1100 7500.0 1100 {}
N 7500.0 1100 8700.0 1100 {}
N 8700.0 1100 9900.0 1100 {}
N 9900.0 1100 11100.0 1100 {}
C {lab_pin.sym} 2200 1100 0 0 {name=l219 sig_type=std_logic lab=SE}
N 2100.0 0.0 2420.0 0.0 {}
N 2420.0 0.0 2420.0 1260.0 {}
C {lab_pin.sym} 2100.0 0.0 2 0 {name=l220 sig_type=std_logic lab=BL0}
N 2100.0 320.0 2460.0 320.0 {}
N 2460.0 320.0 2460.0 1260.0 {}
C {lab_pin.sym} 2100.0 320.0 2 0 {name=l221 sig_type=std_logic lab=BLN0}
N 2100.0 20.0 2500.0 20.0 {}
N 2500.0 20.0 2500.0 1260.0 {}
C {lab_pin.sym} 2100.0 20.0 2 0 {name=l222 sig_type=std_logic lab=BL1}
N 2100.0 340.0 2540.0 340.0 {}
N 2540.0 340.0 2540.0 1260.0 {}
C {lab_pin.sym} 2100.0 340.0 2 0 {name=l223 sig_type=std_logic lab=BLN1}
N 2100.0 40.0 3620.0 40.0 {}
N 3620.0 40.0 3620.0 1260.0 {}
C {lab_pin.sym} 2100.0 40.0 2 0 {name=l224 sig_type=std_logic lab=BL2}
N 2100.0 360.0 3660.0 360.0 {}
N 3660.0 360.0 3660.0 1260.0 {}
C {lab_pin.sym} 2100.0 360.0 2 0 {name=l225 sig_type=std_logic lab=BLN2}
N 2100.0 60.0 3700.0 60.0 {}
N 3700.0 60.0 3700.0 1260.0 {}
C {lab_pin.sym} 2100.0 60.0 2 0 {name=l226 sig_type=std_logic lab=BL3}
N 2100.0 380.0 3740.0 380.0 {}
N 3740.0 380.0 3740.0 1260.0 {}
C {lab_pin.sym} 2100.0 380.0 2 0 {name=l227 sig_type=std_logic lab=BLN3}
N 2100.0 80.0 4820.0 80.0 {}
N 4820.0 80.0 4820.0 1260.0 {}
C {lab_pin.sym} 2100.0 80.0 2 0 {name=l228 sig_type=std_logic lab=BL4}
N 2100.0 400.0 4860.0 400.0 {}
N 4860.0 400.0 4860.0 1260.0 {}
C {lab_pin.sym} 2100.0 400.0 2 0 {name=l229 sig_type=std_logic lab=BLN4}
N 2100.0 100.0 4900.0 100.0 {}
N 4900.0 100.0 4900.0 1260.0 {}
C {lab_pin.sym} 2100.0 100.0 2 0 {name=l230 sig_type=std_logic lab=BL5}
N 2100.0 420.0 4940.0 420.0 {}
N 4940.0 420.0 4940.0 1260.0 {}
C {lab_pin.sym} 2100.0 420.0 2 0 {name=l231 sig_type=std_logic lab=BLN5}
N 2100.0 120.0 6020.0 120.0 {}
N 6020.0 120.0 6020.0 1260.0 {}
C {lab_pin.sym} 2100.0 120.0 2 0 {name=l232 sig_type=std_logic lab=BL6}
N 2100.0 440.0 6060.0 440.0 {}
N 6060.0 440.0 6060.0 1260.0 {}
C {lab_pin.sym} 2100.0 440.0 2 0 {name=l233 sig_type=std_logic lab=BLN6}
N 2100.0 140.0 6100.0 140.0 {}
N 6100.0 140.0 6100.0 1260.0 {}
C {lab_pin.sym} 2100.0 140.0 2 0 {name=l234 sig_type=std_logic lab=BL7}
N 2100.0 460.0 6140.0 460.0 {}
N 6140.0 460.0 6140.0 1260.0 {}
C {lab_pin.sym} 2100.0 460.0 2 0 {name=l235 sig_type=std_logic lab=BLN7}
N 2100.0 160.0 7220.0 160.0 {}
N 7220.0 160.0 7220.0 1260.0 {}
C {lab_pin.sym} 2100.0 160.0 2 0 {name=l236 sig_type=std_logic lab=BL8}
N 2100.0 480.0 7260.0 480.0 {}
N 7260.0 480.0 7260.0 1260.0 {}
C {lab_pin.sym} 2100.0 480.0 2 0 {name=l237 sig_type=std_logic lab=BLN8}
N 2100.0 180.0 7300.0 180.0 {}
N 7300.0 180.0 7300.0 1260.0 {}
C {lab_pin.sym} 2100.0 180.0 2 0 {name=l238 sig_type=std_logic lab=BL9}
N 2100.0 500.0 7340.0 500.0 {}
N 7340.0 500.0 7340.0 1260.0 {}
C {lab_pin.sym} 2100.0 500.0 2 0 {name=l239 sig_type=std_logic lab=BLN9}
N 2100.0 200.0 8420.0 200.0 {}
N 8420.0 200.0 8420.0 1260.0 {}
C {lab_pin.sym} 2100.0 200.0 2 0 {name=l240 sig_type=std_logic lab=BL10}
N 2100.0 520.0 8460.0 520.0 {}
N 8460.0 520.0 8460.0 1260.0 {}
C {lab_pin.sym} 2100.0 520.0 2 0 {name=l241 sig_type=std_logic lab=BLN10}
N 2100.0 220.0 8500.0 220.0 {}
N 8500.0 220.0 8500.0 1260.0 {}
C {lab_pin.sym} 2100.0 220.0 2 0 {name=l242 sig_type=std_logic lab=BL11}
N 2100.0 540.0 8540.0 540.0 {}
N 8540.0 540.0 8540.0 1260.0 {}
C {lab_pin.sym} 2100.0 540.0 2 0 {name=l243 sig_type=std_logic lab=BLN11}
N 2100.0 240.0 9620.0 240.0 {}
N 9620.0 240.0 9620.0 1260.0 {}
C {lab_pin.sym} 2100.0 240.0 2 0 {name=l244 sig_type=std_logic lab=BL12}
N 2100.0 560.0 9660.0 560.0 {}
N 9660.0 560.0 9660.0 1260.0 {}
C {lab_pin.sym} 2100.0 560.0 2 0 {name=l245 sig_type=std_logic lab=BLN12}
N 2100.0 260.0 9700.0 260.0 {}
N 9700.0 260.0 9700.0 1260.0 {}
C {lab_pin.sym} 2100.0 260.0 2 0 {name=l246 sig_type=std_logic lab=BL13}
N 2100.0 580.0 9740.0 580.0 {}
N 9740.0 580.0 9740.0 1260.0 {}
C {lab_pin.sym} 2100.0 580.0 2 0 {name=l247 sig_type=std_logic lab=BLN13}
N 2100.0 280.0 10820.0 280.0 {}
N 10820.0 280.0 10820.0 1260.0 {}
C {lab_pin.sym} 2100.0 280.0 2 0 {name=l248 sig_type=std_logic lab=BL14}
N 2100.0 600.0 10860.0 600.0 {}
N 10860.0 600.0 10860.0 1260.0 {}
C {lab_pin.sym} 2100.0 600.0 2 0 {name=l249 sig_type=std_logic lab=BLN14}
N 2100.0 300.0 10900.0 300.0 {}
N 10900.0 300.0 10900.0 1260.0 {}
C {lab_pin.sym} 2100.0 300.0 2 0 {name=l250 sig_type=std_logic lab=BL15}
N 2100.0 620.0 10940.0 620.0 {}
N 10940.0 620.0 10940.0 1260.0 {}
C {lab_pin.sym} 2100.0 620.0 2 0 {name=l251 sig_type=std_logic lab=BLN15}
T {BL0..BL15, BLN0..BLN15} 2150 -60 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -1000 0 0 {name=p252 lab=VDD}
C {iopin.sym} -1300 -970 0 0 {name=p253 lab=VSS}
