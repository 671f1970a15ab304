v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rowdec: 4->16, WL<n> = (A3A2A1A0 == n) & WLEN; 2x predecode 2->4 + NAND3/driver per row} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A0}
C {ipin.sym} -300 -170 0 0 {name=p1 lab=A1}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=A2}
C {ipin.sym} -300 -110 0 0 {name=p3 lab=A3}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=WLEN}
C {opin.sym} -300 -50 0 0 {name=p5 lab=WL0}
C {opin.sym} -300 -20 0 0 {name=p6 lab=WL1}
C {opin.sym} -300 10 0 0 {name=p7 lab=WL2}
C {opin.sym} -300 40 0 0 {name=p8 lab=WL3}
C {opin.sym} -300 70 0 0 {name=p9 lab=WL4}
C {opin.sym} -300 100 0 0 {name=p10 lab=WL5}
C {opin.sym} -300 130 0 0 {name=p11 lab=WL6}
C {opin.sym} -300 160 0 0 {name=p12 lab=WL7}
C {opin.sym} -300 190 0 0 {name=p13 lab=WL8}
C {opin.sym} -300 220 0 0 {name=p14 lab=WL9}
C {opin.sym} -300 250 0 0 {name=p15 lab=WL10}
C {opin.sym} -300 280 0 0 {name=p16 lab=WL11}
C {opin.sym} -300 310 0 0 {name=p17 lab=WL12}
C {opin.sym} -300 340 0 0 {name=p18 lab=WL13}
C {opin.sym} -300 370 0 0 {name=p19 lab=WL14}
C {opin.sym} -300 400 0 0 {name=p20 lab=WL15}
C {iopin.sym} -300 430 0 0 {name=p21 lab=VDD}
C {iopin.sym} -300 460 0 0 {name=p22 lab=VSS}
C {../../rowdec/xschem/rowdec_pre.sym} 0 200 0 0 {name=xpa }
C {lab_pin.sym} -100.0 200.0 0 0 {name=l_-100.0_200.0 lab=A0}
C {lab_pin.sym} -100.0 220.0 0 0 {name=l_-100.0_220.0 lab=A1}
C {lab_pin.sym} 100.0 200.0 2 0 {name=l_100.0_200.0 lab=PA0}
C {lab_pin.sym} 100.0 220.0 2 0 {name=l_100.0_220.0 lab=PA1}
C {lab_pin.sym} 100.0 240.0 2 0 {name=l_100.0_240.0 lab=PA2}
C {lab_pin.sym} 100.0 260.0 2 0 {name=l_100.0_260.0 lab=PA3}
C {lab_pin.sym} -40.0 160.0 0 0 {name=l_-40.0_160.0 lab=VDD}
C {lab_pin.sym} -40.0 340.0 0 0 {name=l_-40.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_pre.sym} 400 200 0 0 {name=xpb }
C {lab_pin.sym} 300.0 200.0 0 0 {name=l_300.0_200.0 lab=A2}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l_300.0_220.0 lab=A3}
C {lab_pin.sym} 500.0 200.0 2 0 {name=l_500.0_200.0 lab=PB0}
C {lab_pin.sym} 500.0 220.0 2 0 {name=l_500.0_220.0 lab=PB1}
C {lab_pin.sym} 500.0 240.0 2 0 {name=l_500.0_240.0 lab=PB2}
C {lab_pin.sym} 500.0 260.0 2 0 {name=l_500.0_260.0 lab=PB3}
C {lab_pin.sym} 360.0 160.0 0 0 {name=l_360.0_160.0 lab=VDD}
C {lab_pin.sym} 360.0 340.0 0 0 {name=l_360.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 800 200 0 0 {name=xd0 }
C {lab_pin.sym} 700.0 200.0 0 0 {name=l_700.0_200.0 lab=PA0}
C {lab_pin.sym} 700.0 220.0 0 0 {name=l_700.0_220.0 lab=PB0}
C {lab_pin.sym} 700.0 240.0 0 0 {name=l_700.0_240.0 lab=WLEN}
C {lab_pin.sym} 900.0 200.0 2 0 {name=l_900.0_200.0 lab=WL0}
C {lab_pin.sym} 760.0 160.0 0 0 {name=l_760.0_160.0 lab=VDD}
C {lab_pin.sym} 760.0 340.0 0 0 {name=l_760.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1200 200 0 0 {name=xd1 }
C {lab_pin.sym} 1100.0 200.0 0 0 {name=l_1100.0_200.0 lab=PA1}
C {lab_pin.sym} 1100.0 220.0 0 0 {name=l_1100.0_220.0 lab=PB0}
C {lab_pin.sym} 1100.0 240.0 0 0 {name=l_1100.0_240.0 lab=WLEN}
C {lab_pin.sym} 1300.0 200.0 2 0 {name=l_1300.0_200.0 lab=WL1}
C {lab_pin.sym} 1160.0 160.0 0 0 {name=l_1160.0_160.0 lab=VDD}
C {lab_pin.sym} 1160.0 340.0 0 0 {name=l_1160.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1600 200 0 0 {name=xd2 }
C {lab_pin.sym} 1500.0 200.0 0 0 {name=l_1500.0_200.0 lab=PA2}
C {lab_pin.sym} 1500.0 220.0 0 0 {name=l_1500.0_220.0 lab=PB0}
C {lab_pin.sym} 1500.0 240.0 0 0 {name=l_1500.0_240.0 lab=WLEN}
C {lab_pin.sym} 1700.0 200.0 2 0 {name=l_1700.0_200.0 lab=WL2}
C {lab_pin.sym} 1560.0 160.0 0 0 {name=l_1560.0_160.0 lab=VDD}
C {lab_pin.sym} 1560.0 340.0 0 0 {name=l_1560.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 2000 200 0 0 {name=xd3 }
C {lab_pin.sym} 1900.0 200.0 0 0 {name=l_1900.0_200.0 lab=PA3}
C {lab_pin.sym} 1900.0 220.0 0 0 {name=l_1900.0_220.0 lab=PB0}
C {lab_pin.sym} 1900.0 240.0 0 0 {name=l_1900.0_240.0 lab=WLEN}
C {lab_pin.sym} 2100.0 200.0 2 0 {name=l_2100.0_200.0 lab=WL3}
C {lab_pin.sym} 1960.0 160.0 0 0 {name=l_1960.0_160.0 lab=VDD}
C {lab_pin.sym} 1960.0 340.0 0 0 {name=l_1960.0_340.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 0 600 0 0 {name=xd4 }
C {lab_pin.sym} -100.0 600.0 0 0 {name=l_-100.0_600.0 lab=PA0}
C {lab_pin.sym} -100.0 620.0 0 0 {name=l_-100.0_620.0 lab=PB1}
C {lab_pin.sym} -100.0 640.0 0 0 {name=l_-100.0_640.0 lab=WLEN}
C {lab_pin.sym} 100.0 600.0 2 0 {name=l_100.0_600.0 lab=WL4}
C {lab_pin.sym} -40.0 560.0 0 0 {name=l_-40.0_560.0 lab=VDD}
C {lab_pin.sym} -40.0 740.0 0 0 {name=l_-40.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 400 600 0 0 {name=xd5 }
C {lab_pin.sym} 300.0 600.0 0 0 {name=l_300.0_600.0 lab=PA1}
C {lab_pin.sym} 300.0 620.0 0 0 {name=l_300.0_620.0 lab=PB1}
C {lab_pin.sym} 300.0 640.0 0 0 {name=l_300.0_640.0 lab=WLEN}
C {lab_pin.sym} 500.0 600.0 2 0 {name=l_500.0_600.0 lab=WL5}
C {lab_pin.sym} 360.0 560.0 0 0 {name=l_360.0_560.0 lab=VDD}
C {lab_pin.sym} 360.0 740.0 0 0 {name=l_360.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 800 600 0 0 {name=xd6 }
C {lab_pin.sym} 700.0 600.0 0 0 {name=l_700.0_600.0 lab=PA2}
C {lab_pin.sym} 700.0 620.0 0 0 {name=l_700.0_620.0 lab=PB1}
C {lab_pin.sym} 700.0 640.0 0 0 {name=l_700.0_640.0 lab=WLEN}
C {lab_pin.sym} 900.0 600.0 2 0 {name=l_900.0_600.0 lab=WL6}
C {lab_pin.sym} 760.0 560.0 0 0 {name=l_760.0_560.0 lab=VDD}
C {lab_pin.sym} 760.0 740.0 0 0 {name=l_760.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1200 600 0 0 {name=xd7 }
C {lab_pin.sym} 1100.0 600.0 0 0 {name=l_1100.0_600.0 lab=PA3}
C {lab_pin.sym} 1100.0 620.0 0 0 {name=l_1100.0_620.0 lab=PB1}
C {lab_pin.sym} 1100.0 640.0 0 0 {name=l_1100.0_640.0 lab=WLEN}
C {lab_pin.sym} 1300.0 600.0 2 0 {name=l_1300.0_600.0 lab=WL7}
C {lab_pin.sym} 1160.0 560.0 0 0 {name=l_1160.0_560.0 lab=VDD}
C {lab_pin.sym} 1160.0 740.0 0 0 {name=l_1160.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1600 600 0 0 {name=xd8 }
C {lab_pin.sym} 1500.0 600.0 0 0 {name=l_1500.0_600.0 lab=PA0}
C {lab_pin.sym} 1500.0 620.0 0 0 {name=l_1500.0_620.0 lab=PB2}
C {lab_pin.sym} 1500.0 640.0 0 0 {name=l_1500.0_640.0 lab=WLEN}
C {lab_pin.sym} 1700.0 600.0 2 0 {name=l_1700.0_600.0 lab=WL8}
C {lab_pin.sym} 1560.0 560.0 0 0 {name=l_1560.0_560.0 lab=VDD}
C {lab_pin.sym} 1560.0 740.0 0 0 {name=l_1560.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 2000 600 0 0 {name=xd9 }
C {lab_pin.sym} 1900.0 600.0 0 0 {name=l_1900.0_600.0 lab=PA1}
C {lab_pin.sym} 1900.0 620.0 0 0 {name=l_1900.0_620.0 lab=PB2}
C {lab_pin.sym} 1900.0 640.0 0 0 {name=l_1900.0_640.0 lab=WLEN}
C {lab_pin.sym} 2100.0 600.0 2 0 {name=l_2100.0_600.0 lab=WL9}
C {lab_pin.sym} 1960.0 560.0 0 0 {name=l_1960.0_560.0 lab=VDD}
C {lab_pin.sym} 1960.0 740.0 0 0 {name=l_1960.0_740.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 0 1000 0 0 {name=xd10 }
C {lab_pin.sym} -100.0 1000.0 0 0 {name=l_-100.0_1000.0 lab=PA2}
C {lab_pin.sym} -100.0 1020.0 0 0 {name=l_-100.0_1020.0 lab=PB2}
C {lab_pin.sym} -100.0 1040.0 0 0 {name=l_-100.0_1040.0 lab=WLEN}
C {lab_pin.sym} 100.0 1000.0 2 0 {name=l_100.0_1000.0 lab=WL10}
C {lab_pin.sym} -40.0 960.0 0 0 {name=l_-40.0_960.0 lab=VDD}
C {lab_pin.sym} -40.0 1140.0 0 0 {name=l_-40.0_1140.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 400 1000 0 0 {name=xd11 }
C {lab_pin.sym} 300.0 1000.0 0 0 {name=l_300.0_1000.0 lab=PA3}
C {lab_pin.sym} 300.0 1020.0 0 0 {name=l_300.0_1020.0 lab=PB2}
C {lab_pin.sym} 300.0 1040.0 0 0 {name=l_300.0_1040.0 lab=WLEN}
C {lab_pin.sym} 500.0 1000.0 2 0 {name=l_500.0_1000.0 lab=WL11}
C {lab_pin.sym} 360.0 960.0 0 0 {name=l_360.0_960.0 lab=VDD}
C {lab_pin.sym} 360.0 1140.0 0 0 {name=l_360.0_1140.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 800 1000 0 0 {name=xd12 }
C {lab_pin.sym} 700.0 1000.0 0 0 {name=l_700.0_1000.0 lab=PA0}
C {lab_pin.sym} 700.0 1020.0 0 0 {name=l_700.0_1020.0 lab=PB3}
C {lab_pin.sym} 700.0 1040.0 0 0 {name=l_700.0_1040.0 lab=WLEN}
C {lab_pin.sym} 900.0 1000.0 2 0 {name=l_900.0_1000.0 lab=WL12}
C {lab_pin.sym} 760.0 960.0 0 0 {name=l_760.0_960.0 lab=VDD}
C {lab_pin.sym} 760.0 1140.0 0 0 {name=l_760.0_1140.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1200 1000 0 0 {name=xd13 }
C {lab_pin.sym} 1100.0 1000.0 0 0 {name=l_1100.0_1000.0 lab=PA1}
C {lab_pin.sym} 1100.0 1020.0 0 0 {name=l_1100.0_1020.0 lab=PB3}
C {lab_pin.sym} 1100.0 1040.0 0 0 {name=l_1100.0_1040.0 lab=WLEN}
C {lab_pin.sym} 1300.0 1000.0 2 0 {name=l_1300.0_1000.0 lab=WL13}
C {lab_pin.sym} 1160.0 960.0 0 0 {name=l_1160.0_960.0 lab=VDD}
C {lab_pin.sym} 1160.0 1140.0 0 0 {name=l_1160.0_1140.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 1600 1000 0 0 {name=xd14 }
C {lab_pin.sym} 1500.0 1000.0 0 0 {name=l_1500.0_1000.0 lab=PA2}
C {lab_pin.sym} 1500.0 1020.0 0 0 {name=l_1500.0_1020.0 lab=PB3}
C {lab_pin.sym} 1500.0 1040.0 0 0 {name=l_1500.0_1040.0 lab=WLEN}
C {lab_pin.sym} 1700.0 1000.0 2 0 {name=l_1700.0_1000.0 lab=WL14}
C {lab_pin.sym} 1560.0 960.0 0 0 {name=l_1560.0_960.0 lab=VDD}
C {lab_pin.sym} 1560.0 1140.0 0 0 {name=l_1560.0_1140.0 lab=VSS}
C {../../rowdec/xschem/rowdec_drv.sym} 2000 1000 0 0 {name=xd15 }
C {lab_pin.sym} 1900.0 1000.0 0 0 {name=l_1900.0_1000.0 lab=PA3}
C {lab_pin.sym} 1900.0 1020.0 0 0 {name=l_1900.0_1020.0 lab=PB3}
C {lab_pin.sym} 1900.0 1040.0 0 0 {name=l_1900.0_1040.0 lab=WLEN}
C {lab_pin.sym} 2100.0 1000.0 2 0 {name=l_2100.0_1000.0 lab=WL15}
C {lab_pin.sym} 1960.0 960.0 0 0 {name=l_1960.0_960.0 lab=VDD}
C {lab_pin.sym} 1960.0 1140.0 0 0 {name=l_1960.0_1140.0 lab=VSS}
