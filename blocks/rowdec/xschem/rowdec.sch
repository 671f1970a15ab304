v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -420 600 -420 {}
T {rowdec: 4 -> 16 row decoder} -200 -400 0 0 0.5 0.5 {}
T {WL<n> = (A3 A2 A1 A0 == n) & WLEN: two 2->4 predecoders (PA from A1 A0, PB from A3 A2)} -200 -360 0 0 0.3 0.3 {}
T {and one NAND3 + word-line driver per row (rowdec_drv): row n takes PA<n%4>, PB<n/4>, EN = WLEN} -200 -332 0 0 0.3 0.3 {}
C {../../rowdec/xschem/rowdec_pre.sym} 200 100 0 0 {name=xpa }
N 160.0 60.0 160.0 40.0 {}
C {lab_pin.sym} 160.0 40.0 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 160.0 240.0 160.0 260.0 {}
C {lab_pin.sym} 160.0 260.0 3 0 {name=l2 sig_type=std_logic lab=VSS}
N -100 100.0 100.0 100.0 {}
C {ipin.sym} -100 100.0 0 0 {name=p3 lab=A0}
N -100 120.0 100.0 120.0 {}
C {ipin.sym} -100 120.0 0 0 {name=p4 lab=A1}
N 300.0 100.0 820 100.0 {}
C {lab_pin.sym} 300.0 100.0 2 0 {name=l5 sig_type=std_logic lab=PA0}
N 300.0 120.0 780 120.0 {}
C {lab_pin.sym} 300.0 120.0 2 0 {name=l6 sig_type=std_logic lab=PA1}
N 300.0 140.0 740 140.0 {}
C {lab_pin.sym} 300.0 140.0 2 0 {name=l7 sig_type=std_logic lab=PA2}
N 300.0 160.0 700 160.0 {}
C {lab_pin.sym} 300.0 160.0 2 0 {name=l8 sig_type=std_logic lab=PA3}
C {../../rowdec/xschem/rowdec_pre.sym} 200 510 0 0 {name=xpb }
N 160.0 470.0 160.0 450.0 {}
C {lab_pin.sym} 160.0 450.0 1 0 {name=l9 sig_type=std_logic lab=VDD}
N 160.0 650.0 160.0 670.0 {}
C {lab_pin.sym} 160.0 670.0 3 0 {name=l10 sig_type=std_logic lab=VSS}
N -100 510.0 100.0 510.0 {}
C {ipin.sym} -100 510.0 0 0 {name=p11 lab=A2}
N -100 530.0 100.0 530.0 {}
C {ipin.sym} -100 530.0 0 0 {name=p12 lab=A3}
N 300.0 510.0 660 510.0 {}
C {lab_pin.sym} 300.0 510.0 2 0 {name=l13 sig_type=std_logic lab=PB0}
N 300.0 530.0 620 530.0 {}
C {lab_pin.sym} 300.0 530.0 2 0 {name=l14 sig_type=std_logic lab=PB1}
N 300.0 550.0 580 550.0 {}
C {lab_pin.sym} 300.0 550.0 2 0 {name=l15 sig_type=std_logic lab=PB2}
N 300.0 570.0 540 570.0 {}
C {lab_pin.sym} 300.0 570.0 2 0 {name=l16 sig_type=std_logic lab=PB3}
C {ipin.sym} -100 0 0 0 {name=p17 lab=WLEN}
N -100 0 500 0 {}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 300 0 0 {name=xd0 }
N 960.0 260.0 960.0 240.0 {}
C {lab_pin.sym} 960.0 240.0 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 960.0 440.0 960.0 460.0 {}
C {lab_pin.sym} 960.0 460.0 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 820 300.0 900.0 300.0 {}
N 660 320.0 900.0 320.0 {}
N 500 340.0 900.0 340.0 {}
N 1100.0 300.0 1200.0 300.0 {}
C {opin.sym} 1200.0 300.0 0 0 {name=p20 lab=WL0}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 540 0 0 {name=xd1 }
N 960.0 500.0 960.0 480.0 {}
C {lab_pin.sym} 960.0 480.0 1 0 {name=l21 sig_type=std_logic lab=VDD}
N 960.0 680.0 960.0 700.0 {}
C {lab_pin.sym} 960.0 700.0 3 0 {name=l22 sig_type=std_logic lab=VSS}
N 780 540.0 900.0 540.0 {}
N 660 560.0 900.0 560.0 {}
N 500 580.0 900.0 580.0 {}
N 1100.0 540.0 1200.0 540.0 {}
C {opin.sym} 1200.0 540.0 0 0 {name=p23 lab=WL1}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 780 0 0 {name=xd2 }
N 960.0 740.0 960.0 720.0 {}
C {lab_pin.sym} 960.0 720.0 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 960.0 920.0 960.0 940.0 {}
C {lab_pin.sym} 960.0 940.0 3 0 {name=l25 sig_type=std_logic lab=VSS}
N 740 780.0 900.0 780.0 {}
N 660 800.0 900.0 800.0 {}
N 500 820.0 900.0 820.0 {}
N 1100.0 780.0 1200.0 780.0 {}
C {opin.sym} 1200.0 780.0 0 0 {name=p26 lab=WL2}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 1020 0 0 {name=xd3 }
N 960.0 980.0 960.0 960.0 {}
C {lab_pin.sym} 960.0 960.0 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 960.0 1160.0 960.0 1180.0 {}
C {lab_pin.sym} 960.0 1180.0 3 0 {name=l28 sig_type=std_logic lab=VSS}
N 700 1020.0 900.0 1020.0 {}
N 660 1040.0 900.0 1040.0 {}
N 500 1060.0 900.0 1060.0 {}
N 1100.0 1020.0 1200.0 1020.0 {}
C {opin.sym} 1200.0 1020.0 0 0 {name=p29 lab=WL3}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 1260 0 0 {name=xd4 }
N 960.0 1220.0 960.0 1200.0 {}
C {lab_pin.sym} 960.0 1200.0 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 960.0 1400.0 960.0 1420.0 {}
C {lab_pin.sym} 960.0 1420.0 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 820 1260.0 900.0 1260.0 {}
N 620 1280.0 900.0 1280.0 {}
N 500 1300.0 900.0 1300.0 {}
N 1100.0 1260.0 1200.0 1260.0 {}
C {opin.sym} 1200.0 1260.0 0 0 {name=p32 lab=WL4}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 1500 0 0 {name=xd5 }
N 960.0 1460.0 960.0 1440.0 {}
C {lab_pin.sym} 960.0 1440.0 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 960.0 1640.0 960.0 1660.0 {}
C {lab_pin.sym} 960.0 1660.0 3 0 {name=l34 sig_type=std_logic lab=VSS}
N 780 1500.0 900.0 1500.0 {}
N 620 1520.0 900.0 1520.0 {}
N 500 1540.0 900.0 1540.0 {}
N 1100.0 1500.0 1200.0 1500.0 {}
C {opin.sym} 1200.0 1500.0 0 0 {name=p35 lab=WL5}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 1740 0 0 {name=xd6 }
N 960.0 1700.0 960.0 1680.0 {}
C {lab_pin.sym} 960.0 1680.0 1 0 {name=l36 sig_type=std_logic lab=VDD}
N 960.0 1880.0 960.0 1900.0 {}
C {lab_pin.sym} 960.0 1900.0 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 740 1740.0 900.0 1740.0 {}
N 620 1760.0 900.0 1760.0 {}
N 500 1780.0 900.0 1780.0 {}
N 1100.0 1740.0 1200.0 1740.0 {}
C {opin.sym} 1200.0 1740.0 0 0 {name=p38 lab=WL6}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 1980 0 0 {name=xd7 }
N 960.0 1940.0 960.0 1920.0 {}
C {lab_pin.sym} 960.0 1920.0 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 960.0 2120.0 960.0 2140.0 {}
C {lab_pin.sym} 960.0 2140.0 3 0 {name=l40 sig_type=std_logic lab=VSS}
N 700 1980.0 900.0 1980.0 {}
N 620 2000.0 900.0 2000.0 {}
N 500 2020.0 900.0 2020.0 {}
N 1100.0 1980.0 1200.0 1980.0 {}
C {opin.sym} 1200.0 1980.0 0 0 {name=p41 lab=WL7}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 2220 0 0 {name=xd8 }
N 960.0 2180.0 960.0 2160.0 {}
C {lab_pin.sym} 960.0 2160.0 1 0 {name=l42 sig_type=std_logic lab=VDD}
N 960.0 2360.0 960.0 2380.0 {}
C {lab_pin.sym} 960.0 2380.0 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 820 2220.0 900.0 2220.0 {}
N 580 2240.0 900.0 2240.0 {}
N 500 2260.0 900.0 2260.0 {}
N 1100.0 2220.0 1200.0 2220.0 {}
C {opin.sym} 1200.0 2220.0 0 0 {name=p44 lab=WL8}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 2460 0 0 {name=xd9 }
N 960.0 2420.0 960.0 2400.0 {}
C {lab_pin.sym} 960.0 2400.0 1 0 {name=l45 sig_type=std_logic lab=VDD}
N 960.0 2600.0 960.0 2620.0 {}
C {lab_pin.sym} 960.0 2620.0 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 780 2460.0 900.0 2460.0 {}
N 580 2480.0 900.0 2480.0 {}
N 500 2500.0 900.0 2500.0 {}
N 1100.0 2460.0 1200.0 2460.0 {}
C {opin.sym} 1200.0 2460.0 0 0 {name=p47 lab=WL9}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 2700 0 0 {name=xd10 }
N 960.0 2660.0 960.0 2640.0 {}
C {lab_pin.sym} 960.0 2640.0 1 0 {name=l48 sig_type=std_logic lab=VDD}
N 960.0 2840.0 960.0 2860.0 {}
C {lab_pin.sym} 960.0 2860.0 3 0 {name=l49 sig_type=std_logic lab=VSS}
N 740 2700.0 900.0 2700.0 {}
N 580 2720.0 900.0 2720.0 {}
N 500 2740.0 900.0 2740.0 {}
N 1100.0 2700.0 1200.0 2700.0 {}
C {opin.sym} 1200.0 2700.0 0 0 {name=p50 lab=WL10}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 2940 0 0 {name=xd11 }
N 960.0 2900.0 960.0 2880.0 {}
C {lab_pin.sym} 960.0 2880.0 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 960.0 3080.0 960.0 3100.0 {}
C {lab_pin.sym} 960.0 3100.0 3 0 {name=l52 sig_type=std_logic lab=VSS}
N 700 2940.0 900.0 2940.0 {}
N 580 2960.0 900.0 2960.0 {}
N 500 2980.0 900.0 2980.0 {}
N 1100.0 2940.0 1200.0 2940.0 {}
C {opin.sym} 1200.0 2940.0 0 0 {name=p53 lab=WL11}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 3180 0 0 {name=xd12 }
N 960.0 3140.0 960.0 3120.0 {}
C {lab_pin.sym} 960.0 3120.0 1 0 {name=l54 sig_type=std_logic lab=VDD}
N 960.0 3320.0 960.0 3340.0 {}
C {lab_pin.sym} 960.0 3340.0 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 820 3180.0 900.0 3180.0 {}
N 540 3200.0 900.0 3200.0 {}
N 500 3220.0 900.0 3220.0 {}
N 1100.0 3180.0 1200.0 3180.0 {}
C {opin.sym} 1200.0 3180.0 0 0 {name=p56 lab=WL12}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 3420 0 0 {name=xd13 }
N 960.0 3380.0 960.0 3360.0 {}
C {lab_pin.sym} 960.0 3360.0 1 0 {name=l57 sig_type=std_logic lab=VDD}
N 960.0 3560.0 960.0 3580.0 {}
C {lab_pin.sym} 960.0 3580.0 3 0 {name=l58 sig_type=std_logic lab=VSS}
N 780 3420.0 900.0 3420.0 {}
N 540 3440.0 900.0 3440.0 {}
N 500 3460.0 900.0 3460.0 {}
N 1100.0 3420.0 1200.0 3420.0 {}
C {opin.sym} 1200.0 3420.0 0 0 {name=p59 lab=WL13}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 3660 0 0 {name=xd14 }
N 960.0 3620.0 960.0 3600.0 {}
C {lab_pin.sym} 960.0 3600.0 1 0 {name=l60 sig_type=std_logic lab=VDD}
N 960.0 3800.0 960.0 3820.0 {}
C {lab_pin.sym} 960.0 3820.0 3 0 {name=l61 sig_type=std_logic lab=VSS}
N 740 3660.0 900.0 3660.0 {}
N 540 3680.0 900.0 3680.0 {}
N 500 3700.0 900.0 3700.0 {}
N 1100.0 3660.0 1200.0 3660.0 {}
C {opin.sym} 1200.0 3660.0 0 0 {name=p62 lab=WL14}
C {../../rowdec/xschem/rowdec_drv.sym} 1000 3900 0 0 {name=xd15 }
N 960.0 3860.0 960.0 3840.0 {}
C {lab_pin.sym} 960.0 3840.0 1 0 {name=l63 sig_type=std_logic lab=VDD}
N 960.0 4040.0 960.0 4060.0 {}
C {lab_pin.sym} 960.0 4060.0 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 700 3900.0 900.0 3900.0 {}
N 540 3920.0 900.0 3920.0 {}
N 500 3940.0 900.0 3940.0 {}
N 1100.0 3900.0 1200.0 3900.0 {}
C {opin.sym} 1200.0 3900.0 0 0 {name=p65 lab=WL15}
N 500 0 500 340.0 {}
N 500 340.0 500 580.0 {}
N 500 580.0 500 820.0 {}
N 500 820.0 500 1060.0 {}
N 500 1060.0 500 1300.0 {}
N 500 1300.0 500 1540.0 {}
N 500 1540.0 500 1780.0 {}
N 500 1780.0 500 2020.0 {}
N 500 2020.0 500 2260.0 {}
N 500 2260.0 500 2500.0 {}
N 500 2500.0 500 2740.0 {}
N 500 2740.0 500 2980.0 {}
N 500 2980.0 500 3220.0 {}
N 500 3220.0 500 3460.0 {}
N 500 3460.0 500 3700.0 {}
N 500 3700.0 500 3940.0 {}
N 660 320.0 660 510.0 {}
N 660 510.0 660 560.0 {}
N 660 560.0 660 800.0 {}
N 660 800.0 660 1040.0 {}
N 620 530.0 620 1280.0 {}
N 620 1280.0 620 1520.0 {}
N 620 1520.0 620 1760.0 {}
N 620 1760.0 620 2000.0 {}
N 580 550.0 580 2240.0 {}
N 580 2240.0 580 2480.0 {}
N 580 2480.0 580 2720.0 {}
N 580 2720.0 580 2960.0 {}
N 540 570.0 540 3200.0 {}
N 540 3200.0 540 3440.0 {}
N 540 3440.0 540 3680.0 {}
N 540 3680.0 540 3920.0 {}
N 820 100.0 820 300.0 {}
N 820 300.0 820 1260.0 {}
N 820 1260.0 820 2220.0 {}
N 820 2220.0 820 3180.0 {}
N 780 120.0 780 540.0 {}
N 780 540.0 780 1500.0 {}
N 780 1500.0 780 2460.0 {}
N 780 2460.0 780 3420.0 {}
N 740 140.0 740 780.0 {}
N 740 780.0 740 1740.0 {}
N 740 1740.0 740 2700.0 {}
N 740 2700.0 740 3660.0 {}
N 700 160.0 700 1020.0 {}
N 700 1020.0 700 1980.0 {}
N 700 1980.0 700 2940.0 {}
N 700 2940.0 700 3900.0 {}
C {iopin.sym} -100 800 0 0 {name=p66 lab=VDD}
C {iopin.sym} -100 830 0 0 {name=p67 lab=VSS}
