v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plaquad: 16x16 QCCM12T SRAM macro, 32 words x 8 bits; inputs captured at CLK rise, DOUT held after SE falls; array on VDDA from the header (VRET in SLEEP)} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=CLK}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=CE}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=WE}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=A0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=A1}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=A2}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=A3}
C {ipin.sym} -400 10 0 0 {name=p7 lab=A4}
C {ipin.sym} -400 40 0 0 {name=p8 lab=DIN0}
C {ipin.sym} -400 70 0 0 {name=p9 lab=DIN1}
C {ipin.sym} -400 100 0 0 {name=p10 lab=DIN2}
C {ipin.sym} -400 130 0 0 {name=p11 lab=DIN3}
C {ipin.sym} -400 160 0 0 {name=p12 lab=DIN4}
C {ipin.sym} -400 190 0 0 {name=p13 lab=DIN5}
C {ipin.sym} -400 220 0 0 {name=p14 lab=DIN6}
C {ipin.sym} -400 250 0 0 {name=p15 lab=DIN7}
C {ipin.sym} -400 280 0 0 {name=p16 lab=SLEEP}
C {opin.sym} -400 310 0 0 {name=p17 lab=DOUT0}
C {opin.sym} -400 340 0 0 {name=p18 lab=DOUT1}
C {opin.sym} -400 370 0 0 {name=p19 lab=DOUT2}
C {opin.sym} -400 400 0 0 {name=p20 lab=DOUT3}
C {opin.sym} -400 430 0 0 {name=p21 lab=DOUT4}
C {opin.sym} -400 460 0 0 {name=p22 lab=DOUT5}
C {opin.sym} -400 490 0 0 {name=p23 lab=DOUT6}
C {opin.sym} -400 520 0 0 {name=p24 lab=DOUT7}
C {iopin.sym} -400 550 0 0 {name=p25 lab=VDD}
C {iopin.sym} -400 580 0 0 {name=p26 lab=VRET}
C {iopin.sym} -400 610 0 0 {name=p27 lab=VSS}
C {../../plaquad/xschem/pq_latctl.sym} 0 0 0 0 {name=xlc }
C {lab_pin.sym} -100.0 0.0 0 0 {name=l_-100.0_0.0 lab=CLK}
C {lab_pin.sym} -100.0 20.0 0 0 {name=l_-100.0_20.0 lab=LHOLD}
C {lab_pin.sym} 100.0 0.0 2 0 {name=l_100.0_0.0 lab=LG}
C {lab_pin.sym} 100.0 20.0 2 0 {name=l_100.0_20.0 lab=LGB}
C {lab_pin.sym} -40.0 -40.0 0 0 {name=l_-40.0_-40.0 lab=VDD}
C {lab_pin.sym} -40.0 100.0 0 0 {name=l_-40.0_100.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 0 200.0 0 0 {name=xl_a0 }
C {lab_pin.sym} -100.0 200.0 0 0 {name=l_-100.0_200.0 lab=A0}
C {lab_pin.sym} -100.0 220.0 0 0 {name=l_-100.0_220.0 lab=LG}
C {lab_pin.sym} -100.0 240.0 0 0 {name=l_-100.0_240.0 lab=LGB}
C {lab_pin.sym} 100.0 200.0 2 0 {name=l_100.0_200.0 lab=AL0}
C {lab_pin.sym} -40.0 160.0 0 0 {name=l_-40.0_160.0 lab=VDD}
C {lab_pin.sym} -40.0 320.0 0 0 {name=l_-40.0_320.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 0 420.0 0 0 {name=xl_a1 }
C {lab_pin.sym} -100.0 420.0 0 0 {name=l_-100.0_420.0 lab=A1}
C {lab_pin.sym} -100.0 440.0 0 0 {name=l_-100.0_440.0 lab=LG}
C {lab_pin.sym} -100.0 460.0 0 0 {name=l_-100.0_460.0 lab=LGB}
C {lab_pin.sym} 100.0 420.0 2 0 {name=l_100.0_420.0 lab=AL1}
C {lab_pin.sym} -40.0 380.0 0 0 {name=l_-40.0_380.0 lab=VDD}
C {lab_pin.sym} -40.0 540.0 0 0 {name=l_-40.0_540.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 0 640.0 0 0 {name=xl_a2 }
C {lab_pin.sym} -100.0 640.0 0 0 {name=l_-100.0_640.0 lab=A2}
C {lab_pin.sym} -100.0 660.0 0 0 {name=l_-100.0_660.0 lab=LG}
C {lab_pin.sym} -100.0 680.0 0 0 {name=l_-100.0_680.0 lab=LGB}
C {lab_pin.sym} 100.0 640.0 2 0 {name=l_100.0_640.0 lab=AL2}
C {lab_pin.sym} -40.0 600.0 0 0 {name=l_-40.0_600.0 lab=VDD}
C {lab_pin.sym} -40.0 760.0 0 0 {name=l_-40.0_760.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 0 860.0 0 0 {name=xl_a3 }
C {lab_pin.sym} -100.0 860.0 0 0 {name=l_-100.0_860.0 lab=A3}
C {lab_pin.sym} -100.0 880.0 0 0 {name=l_-100.0_880.0 lab=LG}
C {lab_pin.sym} -100.0 900.0 0 0 {name=l_-100.0_900.0 lab=LGB}
C {lab_pin.sym} 100.0 860.0 2 0 {name=l_100.0_860.0 lab=AL3}
C {lab_pin.sym} -40.0 820.0 0 0 {name=l_-40.0_820.0 lab=VDD}
C {lab_pin.sym} -40.0 980.0 0 0 {name=l_-40.0_980.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 0 1080.0 0 0 {name=xl_a4 }
C {lab_pin.sym} -100.0 1080.0 0 0 {name=l_-100.0_1080.0 lab=A4}
C {lab_pin.sym} -100.0 1100.0 0 0 {name=l_-100.0_1100.0 lab=LG}
C {lab_pin.sym} -100.0 1120.0 0 0 {name=l_-100.0_1120.0 lab=LGB}
C {lab_pin.sym} 100.0 1080.0 2 0 {name=l_100.0_1080.0 lab=AL4}
C {lab_pin.sym} -40.0 1040.0 0 0 {name=l_-40.0_1040.0 lab=VDD}
C {lab_pin.sym} -40.0 1200.0 0 0 {name=l_-40.0_1200.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 0 0 0 {name=xl_din0 }
C {lab_pin.sym} 600.0 0.0 0 0 {name=l_600.0_0.0 lab=DIN0}
C {lab_pin.sym} 600.0 20.0 0 0 {name=l_600.0_20.0 lab=LG}
C {lab_pin.sym} 600.0 40.0 0 0 {name=l_600.0_40.0 lab=LGB}
C {lab_pin.sym} 800.0 0.0 2 0 {name=l_800.0_0.0 lab=DL0}
C {lab_pin.sym} 660.0 -40.0 0 0 {name=l_660.0_-40.0 lab=VDD}
C {lab_pin.sym} 660.0 120.0 0 0 {name=l_660.0_120.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 220.0 0 0 {name=xl_din1 }
C {lab_pin.sym} 600.0 220.0 0 0 {name=l_600.0_220.0 lab=DIN1}
C {lab_pin.sym} 600.0 240.0 0 0 {name=l_600.0_240.0 lab=LG}
C {lab_pin.sym} 600.0 260.0 0 0 {name=l_600.0_260.0 lab=LGB}
C {lab_pin.sym} 800.0 220.0 2 0 {name=l_800.0_220.0 lab=DL1}
C {lab_pin.sym} 660.0 180.0 0 0 {name=l_660.0_180.0 lab=VDD}
C {lab_pin.sym} 660.0 340.0 0 0 {name=l_660.0_340.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 440.0 0 0 {name=xl_din2 }
C {lab_pin.sym} 600.0 440.0 0 0 {name=l_600.0_440.0 lab=DIN2}
C {lab_pin.sym} 600.0 460.0 0 0 {name=l_600.0_460.0 lab=LG}
C {lab_pin.sym} 600.0 480.0 0 0 {name=l_600.0_480.0 lab=LGB}
C {lab_pin.sym} 800.0 440.0 2 0 {name=l_800.0_440.0 lab=DL2}
C {lab_pin.sym} 660.0 400.0 0 0 {name=l_660.0_400.0 lab=VDD}
C {lab_pin.sym} 660.0 560.0 0 0 {name=l_660.0_560.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 660.0 0 0 {name=xl_din3 }
C {lab_pin.sym} 600.0 660.0 0 0 {name=l_600.0_660.0 lab=DIN3}
C {lab_pin.sym} 600.0 680.0 0 0 {name=l_600.0_680.0 lab=LG}
C {lab_pin.sym} 600.0 700.0 0 0 {name=l_600.0_700.0 lab=LGB}
C {lab_pin.sym} 800.0 660.0 2 0 {name=l_800.0_660.0 lab=DL3}
C {lab_pin.sym} 660.0 620.0 0 0 {name=l_660.0_620.0 lab=VDD}
C {lab_pin.sym} 660.0 780.0 0 0 {name=l_660.0_780.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 880.0 0 0 {name=xl_din4 }
C {lab_pin.sym} 600.0 880.0 0 0 {name=l_600.0_880.0 lab=DIN4}
C {lab_pin.sym} 600.0 900.0 0 0 {name=l_600.0_900.0 lab=LG}
C {lab_pin.sym} 600.0 920.0 0 0 {name=l_600.0_920.0 lab=LGB}
C {lab_pin.sym} 800.0 880.0 2 0 {name=l_800.0_880.0 lab=DL4}
C {lab_pin.sym} 660.0 840.0 0 0 {name=l_660.0_840.0 lab=VDD}
C {lab_pin.sym} 660.0 1000.0 0 0 {name=l_660.0_1000.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 700 1100.0 0 0 {name=xl_din5 }
C {lab_pin.sym} 600.0 1100.0 0 0 {name=l_600.0_1100.0 lab=DIN5}
C {lab_pin.sym} 600.0 1120.0 0 0 {name=l_600.0_1120.0 lab=LG}
C {lab_pin.sym} 600.0 1140.0 0 0 {name=l_600.0_1140.0 lab=LGB}
C {lab_pin.sym} 800.0 1100.0 2 0 {name=l_800.0_1100.0 lab=DL5}
C {lab_pin.sym} 660.0 1060.0 0 0 {name=l_660.0_1060.0 lab=VDD}
C {lab_pin.sym} 660.0 1220.0 0 0 {name=l_660.0_1220.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 1400 0 0 0 {name=xl_din6 }
C {lab_pin.sym} 1300.0 0.0 0 0 {name=l_1300.0_0.0 lab=DIN6}
C {lab_pin.sym} 1300.0 20.0 0 0 {name=l_1300.0_20.0 lab=LG}
C {lab_pin.sym} 1300.0 40.0 0 0 {name=l_1300.0_40.0 lab=LGB}
C {lab_pin.sym} 1500.0 0.0 2 0 {name=l_1500.0_0.0 lab=DL6}
C {lab_pin.sym} 1360.0 -40.0 0 0 {name=l_1360.0_-40.0 lab=VDD}
C {lab_pin.sym} 1360.0 120.0 0 0 {name=l_1360.0_120.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 1400 220.0 0 0 {name=xl_din7 }
C {lab_pin.sym} 1300.0 220.0 0 0 {name=l_1300.0_220.0 lab=DIN7}
C {lab_pin.sym} 1300.0 240.0 0 0 {name=l_1300.0_240.0 lab=LG}
C {lab_pin.sym} 1300.0 260.0 0 0 {name=l_1300.0_260.0 lab=LGB}
C {lab_pin.sym} 1500.0 220.0 2 0 {name=l_1500.0_220.0 lab=DL7}
C {lab_pin.sym} 1360.0 180.0 0 0 {name=l_1360.0_180.0 lab=VDD}
C {lab_pin.sym} 1360.0 340.0 0 0 {name=l_1360.0_340.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 1400 440.0 0 0 {name=xl_we }
C {lab_pin.sym} 1300.0 440.0 0 0 {name=l_1300.0_440.0 lab=WE}
C {lab_pin.sym} 1300.0 460.0 0 0 {name=l_1300.0_460.0 lab=LG}
C {lab_pin.sym} 1300.0 480.0 0 0 {name=l_1300.0_480.0 lab=LGB}
C {lab_pin.sym} 1500.0 440.0 2 0 {name=l_1500.0_440.0 lab=WEL}
C {lab_pin.sym} 1360.0 400.0 0 0 {name=l_1360.0_400.0 lab=VDD}
C {lab_pin.sym} 1360.0 560.0 0 0 {name=l_1360.0_560.0 lab=VSS}
C {../../plaquad/xschem/pq_dlat.sym} 1400 660.0 0 0 {name=xl_ce }
C {lab_pin.sym} 1300.0 660.0 0 0 {name=l_1300.0_660.0 lab=CE}
C {lab_pin.sym} 1300.0 680.0 0 0 {name=l_1300.0_680.0 lab=LG}
C {lab_pin.sym} 1300.0 700.0 0 0 {name=l_1300.0_700.0 lab=LGB}
C {lab_pin.sym} 1500.0 660.0 2 0 {name=l_1500.0_660.0 lab=CEL}
C {lab_pin.sym} 1360.0 620.0 0 0 {name=l_1360.0_620.0 lab=VDD}
C {lab_pin.sym} 1360.0 780.0 0 0 {name=l_1360.0_780.0 lab=VSS}
C {../../control/xschem/control.sym} 1400 880.0 0 0 {name=xctl }
C {lab_pin.sym} 1290.0 880.0 0 0 {name=l_1290.0_880.0 lab=CLK}
C {lab_pin.sym} 1290.0 900.0 0 0 {name=l_1290.0_900.0 lab=CEL}
C {lab_pin.sym} 1290.0 920.0 0 0 {name=l_1290.0_920.0 lab=WEL}
C {lab_pin.sym} 1510.0 880.0 2 0 {name=l_1510.0_880.0 lab=PCHB}
C {lab_pin.sym} 1510.0 900.0 2 0 {name=l_1510.0_900.0 lab=WLEN}
C {lab_pin.sym} 1510.0 920.0 2 0 {name=l_1510.0_920.0 lab=SE}
C {lab_pin.sym} 1510.0 940.0 2 0 {name=l_1510.0_940.0 lab=WEN_DRV}
C {lab_pin.sym} 1510.0 960.0 2 0 {name=l_1510.0_960.0 lab=LHOLD}
C {lab_pin.sym} 1510.0 980.0 2 0 {name=l_1510.0_980.0 lab=RBL}
C {lab_pin.sym} 1350.0 840.0 0 0 {name=l_1350.0_840.0 lab=VDD}
C {lab_pin.sym} 1350.0 1080.0 0 0 {name=l_1350.0_1080.0 lab=VSS}
C {../../rowdec/xschem/rowdec.sym} 2100 0 0 0 {name=xdec }
C {lab_pin.sym} 2000.0 0.0 0 0 {name=l_2000.0_0.0 lab=AL0}
C {lab_pin.sym} 2000.0 20.0 0 0 {name=l_2000.0_20.0 lab=AL1}
C {lab_pin.sym} 2000.0 40.0 0 0 {name=l_2000.0_40.0 lab=AL2}
C {lab_pin.sym} 2000.0 60.0 0 0 {name=l_2000.0_60.0 lab=AL3}
C {lab_pin.sym} 2000.0 80.0 0 0 {name=l_2000.0_80.0 lab=WLEN}
C {lab_pin.sym} 2200.0 0.0 2 0 {name=l_2200.0_0.0 lab=WL0}
C {lab_pin.sym} 2200.0 20.0 2 0 {name=l_2200.0_20.0 lab=WL1}
C {lab_pin.sym} 2200.0 40.0 2 0 {name=l_2200.0_40.0 lab=WL2}
C {lab_pin.sym} 2200.0 60.0 2 0 {name=l_2200.0_60.0 lab=WL3}
C {lab_pin.sym} 2200.0 80.0 2 0 {name=l_2200.0_80.0 lab=WL4}
C {lab_pin.sym} 2200.0 100.0 2 0 {name=l_2200.0_100.0 lab=WL5}
C {lab_pin.sym} 2200.0 120.0 2 0 {name=l_2200.0_120.0 lab=WL6}
C {lab_pin.sym} 2200.0 140.0 2 0 {name=l_2200.0_140.0 lab=WL7}
C {lab_pin.sym} 2200.0 160.0 2 0 {name=l_2200.0_160.0 lab=WL8}
C {lab_pin.sym} 2200.0 180.0 2 0 {name=l_2200.0_180.0 lab=WL9}
C {lab_pin.sym} 2200.0 200.0 2 0 {name=l_2200.0_200.0 lab=WL10}
C {lab_pin.sym} 2200.0 220.0 2 0 {name=l_2200.0_220.0 lab=WL11}
C {lab_pin.sym} 2200.0 240.0 2 0 {name=l_2200.0_240.0 lab=WL12}
C {lab_pin.sym} 2200.0 260.0 2 0 {name=l_2200.0_260.0 lab=WL13}
C {lab_pin.sym} 2200.0 280.0 2 0 {name=l_2200.0_280.0 lab=WL14}
C {lab_pin.sym} 2200.0 300.0 2 0 {name=l_2200.0_300.0 lab=WL15}
C {lab_pin.sym} 2060.0 -40.0 0 0 {name=l_2060.0_-40.0 lab=VDD}
C {lab_pin.sym} 2060.0 400.0 0 0 {name=l_2060.0_400.0 lab=VSS}
C {../../header/xschem/header.sym} 2100 500.0 0 0 {name=xhdr }
C {lab_pin.sym} 2000.0 500.0 0 0 {name=l_2000.0_500.0 lab=SLEEP}
C {lab_pin.sym} 2200.0 500.0 2 0 {name=l_2200.0_500.0 lab=VDDA}
C {lab_pin.sym} 2100.0 460.0 0 0 {name=l_2100.0_460.0 lab=VRET}
C {lab_pin.sym} 2060.0 460.0 0 0 {name=l_2060.0_460.0 lab=VDD}
C {lab_pin.sym} 2060.0 600.0 0 0 {name=l_2060.0_600.0 lab=VSS}
C {../../array/xschem/array.sym} 2800 0 0 0 {name=xarr }
C {lab_pin.sym} 2700.0 0.0 0 0 {name=l_2700.0_0.0 lab=WL0}
C {lab_pin.sym} 2700.0 20.0 0 0 {name=l_2700.0_20.0 lab=WL1}
C {lab_pin.sym} 2700.0 40.0 0 0 {name=l_2700.0_40.0 lab=WL2}
C {lab_pin.sym} 2700.0 60.0 0 0 {name=l_2700.0_60.0 lab=WL3}
C {lab_pin.sym} 2700.0 80.0 0 0 {name=l_2700.0_80.0 lab=WL4}
C {lab_pin.sym} 2700.0 100.0 0 0 {name=l_2700.0_100.0 lab=WL5}
C {lab_pin.sym} 2700.0 120.0 0 0 {name=l_2700.0_120.0 lab=WL6}
C {lab_pin.sym} 2700.0 140.0 0 0 {name=l_2700.0_140.0 lab=WL7}
C {lab_pin.sym} 2700.0 160.0 0 0 {name=l_2700.0_160.0 lab=WL8}
C {lab_pin.sym} 2700.0 180.0 0 0 {name=l_2700.0_180.0 lab=WL9}
C {lab_pin.sym} 2700.0 200.0 0 0 {name=l_2700.0_200.0 lab=WL10}
C {lab_pin.sym} 2700.0 220.0 0 0 {name=l_2700.0_220.0 lab=WL11}
C {lab_pin.sym} 2700.0 240.0 0 0 {name=l_2700.0_240.0 lab=WL12}
C {lab_pin.sym} 2700.0 260.0 0 0 {name=l_2700.0_260.0 lab=WL13}
C {lab_pin.sym} 2700.0 280.0 0 0 {name=l_2700.0_280.0 lab=WL14}
C {lab_pin.sym} 2700.0 300.0 0 0 {name=l_2700.0_300.0 lab=WL15}
C {lab_pin.sym} 2900.0 0.0 2 0 {name=l_2900.0_0.0 lab=BL0}
C {lab_pin.sym} 2900.0 20.0 2 0 {name=l_2900.0_20.0 lab=BL1}
C {lab_pin.sym} 2900.0 40.0 2 0 {name=l_2900.0_40.0 lab=BL2}
C {lab_pin.sym} 2900.0 60.0 2 0 {name=l_2900.0_60.0 lab=BL3}
C {lab_pin.sym} 2900.0 80.0 2 0 {name=l_2900.0_80.0 lab=BL4}
C {lab_pin.sym} 2900.0 100.0 2 0 {name=l_2900.0_100.0 lab=BL5}
C {lab_pin.sym} 2900.0 120.0 2 0 {name=l_2900.0_120.0 lab=BL6}
C {lab_pin.sym} 2900.0 140.0 2 0 {name=l_2900.0_140.0 lab=BL7}
C {lab_pin.sym} 2900.0 160.0 2 0 {name=l_2900.0_160.0 lab=BL8}
C {lab_pin.sym} 2900.0 180.0 2 0 {name=l_2900.0_180.0 lab=BL9}
C {lab_pin.sym} 2900.0 200.0 2 0 {name=l_2900.0_200.0 lab=BL10}
C {lab_pin.sym} 2900.0 220.0 2 0 {name=l_2900.0_220.0 lab=BL11}
C {lab_pin.sym} 2900.0 240.0 2 0 {name=l_2900.0_240.0 lab=BL12}
C {lab_pin.sym} 2900.0 260.0 2 0 {name=l_2900.0_260.0 lab=BL13}
C {lab_pin.sym} 2900.0 280.0 2 0 {name=l_2900.0_280.0 lab=BL14}
C {lab_pin.sym} 2900.0 300.0 2 0 {name=l_2900.0_300.0 lab=BL15}
C {lab_pin.sym} 2900.0 320.0 2 0 {name=l_2900.0_320.0 lab=BLN0}
C {lab_pin.sym} 2900.0 340.0 2 0 {name=l_2900.0_340.0 lab=BLN1}
C {lab_pin.sym} 2900.0 360.0 2 0 {name=l_2900.0_360.0 lab=BLN2}
C {lab_pin.sym} 2900.0 380.0 2 0 {name=l_2900.0_380.0 lab=BLN3}
C {lab_pin.sym} 2900.0 400.0 2 0 {name=l_2900.0_400.0 lab=BLN4}
C {lab_pin.sym} 2900.0 420.0 2 0 {name=l_2900.0_420.0 lab=BLN5}
C {lab_pin.sym} 2900.0 440.0 2 0 {name=l_2900.0_440.0 lab=BLN6}
C {lab_pin.sym} 2900.0 460.0 2 0 {name=l_2900.0_460.0 lab=BLN7}
C {lab_pin.sym} 2900.0 480.0 2 0 {name=l_2900.0_480.0 lab=BLN8}
C {lab_pin.sym} 2900.0 500.0 2 0 {name=l_2900.0_500.0 lab=BLN9}
C {lab_pin.sym} 2900.0 520.0 2 0 {name=l_2900.0_520.0 lab=BLN10}
C {lab_pin.sym} 2900.0 540.0 2 0 {name=l_2900.0_540.0 lab=BLN11}
C {lab_pin.sym} 2900.0 560.0 2 0 {name=l_2900.0_560.0 lab=BLN12}
C {lab_pin.sym} 2900.0 580.0 2 0 {name=l_2900.0_580.0 lab=BLN13}
C {lab_pin.sym} 2900.0 600.0 2 0 {name=l_2900.0_600.0 lab=BLN14}
C {lab_pin.sym} 2900.0 620.0 2 0 {name=l_2900.0_620.0 lab=BLN15}
C {lab_pin.sym} 2900.0 640.0 2 0 {name=l_2900.0_640.0 lab=VDDA}
C {lab_pin.sym} 2900.0 660.0 2 0 {name=l_2900.0_660.0 lab=VSS}
C {../../plaquad/xschem/pq_colsel.sym} 2800 760.0 0 0 {name=xcs }
C {lab_pin.sym} 2700.0 760.0 0 0 {name=l_2700.0_760.0 lab=AL4}
C {lab_pin.sym} 2700.0 780.0 0 0 {name=l_2700.0_780.0 lab=WEL}
C {lab_pin.sym} 2900.0 760.0 2 0 {name=l_2900.0_760.0 lab=RSELB0}
C {lab_pin.sym} 2900.0 780.0 2 0 {name=l_2900.0_780.0 lab=RSELB1}
C {lab_pin.sym} 2900.0 800.0 2 0 {name=l_2900.0_800.0 lab=WSEL0}
C {lab_pin.sym} 2900.0 820.0 2 0 {name=l_2900.0_820.0 lab=WSEL1}
C {lab_pin.sym} 2760.0 720.0 0 0 {name=l_2760.0_720.0 lab=VDD}
C {lab_pin.sym} 2760.0 900.0 0 0 {name=l_2760.0_900.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 2800 1000.0 0 0 {name=xcp0 }
C {lab_pin.sym} 2660.0 1000.0 0 0 {name=l_2660.0_1000.0 lab=PCHB}
C {lab_pin.sym} 2660.0 1020.0 0 0 {name=l_2660.0_1020.0 lab=RSELB0}
C {lab_pin.sym} 2660.0 1040.0 0 0 {name=l_2660.0_1040.0 lab=RSELB1}
C {lab_pin.sym} 2660.0 1060.0 0 0 {name=l_2660.0_1060.0 lab=WSEL0}
C {lab_pin.sym} 2660.0 1080.0 0 0 {name=l_2660.0_1080.0 lab=WSEL1}
C {lab_pin.sym} 2660.0 1100.0 0 0 {name=l_2660.0_1100.0 lab=WEN_DRV}
C {lab_pin.sym} 2660.0 1120.0 0 0 {name=l_2660.0_1120.0 lab=DL0}
C {lab_pin.sym} 2720.0 960.0 0 0 {name=l_2720.0_960.0 lab=BL0}
C {lab_pin.sym} 2760.0 960.0 0 0 {name=l_2760.0_960.0 lab=BLN0}
C {lab_pin.sym} 2800.0 960.0 0 0 {name=l_2800.0_960.0 lab=BL1}
C {lab_pin.sym} 2840.0 960.0 2 0 {name=l_2840.0_960.0 lab=BLN1}
C {lab_pin.sym} 2940.0 1000.0 2 0 {name=l_2940.0_1000.0 lab=SAIN0}
C {lab_pin.sym} 2940.0 1020.0 2 0 {name=l_2940.0_1020.0 lab=SAINB0}
C {lab_pin.sym} 2880.0 960.0 2 0 {name=l_2880.0_960.0 lab=VDD}
C {lab_pin.sym} 2720.0 1220.0 0 0 {name=l_2720.0_1220.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 3500 0 0 0 {name=xsa0 }
C {lab_pin.sym} 3400.0 0.0 0 0 {name=l_3400.0_0.0 lab=SE}
C {lab_pin.sym} 3400.0 20.0 0 0 {name=l_3400.0_20.0 lab=SAIN0}
C {lab_pin.sym} 3400.0 40.0 0 0 {name=l_3400.0_40.0 lab=SAINB0}
C {lab_pin.sym} 3600.0 0.0 2 0 {name=l_3600.0_0.0 lab=SAQ0}
C {lab_pin.sym} 3600.0 20.0 2 0 {name=l_3600.0_20.0 lab=SAQB0}
C {lab_pin.sym} 3460.0 -40.0 0 0 {name=l_3460.0_-40.0 lab=VDD}
C {lab_pin.sym} 3460.0 140.0 0 0 {name=l_3460.0_140.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 3500 240.0 0 0 {name=xol0 }
C {lab_pin.sym} 3400.0 240.0 0 0 {name=l_3400.0_240.0 lab=SAQ0}
C {lab_pin.sym} 3400.0 260.0 0 0 {name=l_3400.0_260.0 lab=SAQB0}
C {lab_pin.sym} 3600.0 240.0 2 0 {name=l_3600.0_240.0 lab=DOUT0}
C {lab_pin.sym} 3460.0 200.0 0 0 {name=l_3460.0_200.0 lab=VDD}
C {lab_pin.sym} 3460.0 340.0 0 0 {name=l_3460.0_340.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 3500 440.0 0 0 {name=xcp1 }
C {lab_pin.sym} 3360.0 440.0 0 0 {name=l_3360.0_440.0 lab=PCHB}
C {lab_pin.sym} 3360.0 460.0 0 0 {name=l_3360.0_460.0 lab=RSELB0}
C {lab_pin.sym} 3360.0 480.0 0 0 {name=l_3360.0_480.0 lab=RSELB1}
C {lab_pin.sym} 3360.0 500.0 0 0 {name=l_3360.0_500.0 lab=WSEL0}
C {lab_pin.sym} 3360.0 520.0 0 0 {name=l_3360.0_520.0 lab=WSEL1}
C {lab_pin.sym} 3360.0 540.0 0 0 {name=l_3360.0_540.0 lab=WEN_DRV}
C {lab_pin.sym} 3360.0 560.0 0 0 {name=l_3360.0_560.0 lab=DL1}
C {lab_pin.sym} 3420.0 400.0 0 0 {name=l_3420.0_400.0 lab=BL2}
C {lab_pin.sym} 3460.0 400.0 0 0 {name=l_3460.0_400.0 lab=BLN2}
C {lab_pin.sym} 3500.0 400.0 0 0 {name=l_3500.0_400.0 lab=BL3}
C {lab_pin.sym} 3540.0 400.0 2 0 {name=l_3540.0_400.0 lab=BLN3}
C {lab_pin.sym} 3640.0 440.0 2 0 {name=l_3640.0_440.0 lab=SAIN1}
C {lab_pin.sym} 3640.0 460.0 2 0 {name=l_3640.0_460.0 lab=SAINB1}
C {lab_pin.sym} 3580.0 400.0 2 0 {name=l_3580.0_400.0 lab=VDD}
C {lab_pin.sym} 3420.0 660.0 0 0 {name=l_3420.0_660.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 3500 760.0 0 0 {name=xsa1 }
C {lab_pin.sym} 3400.0 760.0 0 0 {name=l_3400.0_760.0 lab=SE}
C {lab_pin.sym} 3400.0 780.0 0 0 {name=l_3400.0_780.0 lab=SAIN1}
C {lab_pin.sym} 3400.0 800.0 0 0 {name=l_3400.0_800.0 lab=SAINB1}
C {lab_pin.sym} 3600.0 760.0 2 0 {name=l_3600.0_760.0 lab=SAQ1}
C {lab_pin.sym} 3600.0 780.0 2 0 {name=l_3600.0_780.0 lab=SAQB1}
C {lab_pin.sym} 3460.0 720.0 0 0 {name=l_3460.0_720.0 lab=VDD}
C {lab_pin.sym} 3460.0 900.0 0 0 {name=l_3460.0_900.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 3500 1000.0 0 0 {name=xol1 }
C {lab_pin.sym} 3400.0 1000.0 0 0 {name=l_3400.0_1000.0 lab=SAQ1}
C {lab_pin.sym} 3400.0 1020.0 0 0 {name=l_3400.0_1020.0 lab=SAQB1}
C {lab_pin.sym} 3600.0 1000.0 2 0 {name=l_3600.0_1000.0 lab=DOUT1}
C {lab_pin.sym} 3460.0 960.0 0 0 {name=l_3460.0_960.0 lab=VDD}
C {lab_pin.sym} 3460.0 1100.0 0 0 {name=l_3460.0_1100.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 4200 0 0 0 {name=xcp2 }
C {lab_pin.sym} 4060.0 0.0 0 0 {name=l_4060.0_0.0 lab=PCHB}
C {lab_pin.sym} 4060.0 20.0 0 0 {name=l_4060.0_20.0 lab=RSELB0}
C {lab_pin.sym} 4060.0 40.0 0 0 {name=l_4060.0_40.0 lab=RSELB1}
C {lab_pin.sym} 4060.0 60.0 0 0 {name=l_4060.0_60.0 lab=WSEL0}
C {lab_pin.sym} 4060.0 80.0 0 0 {name=l_4060.0_80.0 lab=WSEL1}
C {lab_pin.sym} 4060.0 100.0 0 0 {name=l_4060.0_100.0 lab=WEN_DRV}
C {lab_pin.sym} 4060.0 120.0 0 0 {name=l_4060.0_120.0 lab=DL2}
C {lab_pin.sym} 4120.0 -40.0 0 0 {name=l_4120.0_-40.0 lab=BL4}
C {lab_pin.sym} 4160.0 -40.0 0 0 {name=l_4160.0_-40.0 lab=BLN4}
C {lab_pin.sym} 4200.0 -40.0 0 0 {name=l_4200.0_-40.0 lab=BL5}
C {lab_pin.sym} 4240.0 -40.0 2 0 {name=l_4240.0_-40.0 lab=BLN5}
C {lab_pin.sym} 4340.0 0.0 2 0 {name=l_4340.0_0.0 lab=SAIN2}
C {lab_pin.sym} 4340.0 20.0 2 0 {name=l_4340.0_20.0 lab=SAINB2}
C {lab_pin.sym} 4280.0 -40.0 2 0 {name=l_4280.0_-40.0 lab=VDD}
C {lab_pin.sym} 4120.0 220.0 0 0 {name=l_4120.0_220.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 4200 320.0 0 0 {name=xsa2 }
C {lab_pin.sym} 4100.0 320.0 0 0 {name=l_4100.0_320.0 lab=SE}
C {lab_pin.sym} 4100.0 340.0 0 0 {name=l_4100.0_340.0 lab=SAIN2}
C {lab_pin.sym} 4100.0 360.0 0 0 {name=l_4100.0_360.0 lab=SAINB2}
C {lab_pin.sym} 4300.0 320.0 2 0 {name=l_4300.0_320.0 lab=SAQ2}
C {lab_pin.sym} 4300.0 340.0 2 0 {name=l_4300.0_340.0 lab=SAQB2}
C {lab_pin.sym} 4160.0 280.0 0 0 {name=l_4160.0_280.0 lab=VDD}
C {lab_pin.sym} 4160.0 460.0 0 0 {name=l_4160.0_460.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 4200 560.0 0 0 {name=xol2 }
C {lab_pin.sym} 4100.0 560.0 0 0 {name=l_4100.0_560.0 lab=SAQ2}
C {lab_pin.sym} 4100.0 580.0 0 0 {name=l_4100.0_580.0 lab=SAQB2}
C {lab_pin.sym} 4300.0 560.0 2 0 {name=l_4300.0_560.0 lab=DOUT2}
C {lab_pin.sym} 4160.0 520.0 0 0 {name=l_4160.0_520.0 lab=VDD}
C {lab_pin.sym} 4160.0 660.0 0 0 {name=l_4160.0_660.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 4200 760.0 0 0 {name=xcp3 }
C {lab_pin.sym} 4060.0 760.0 0 0 {name=l_4060.0_760.0 lab=PCHB}
C {lab_pin.sym} 4060.0 780.0 0 0 {name=l_4060.0_780.0 lab=RSELB0}
C {lab_pin.sym} 4060.0 800.0 0 0 {name=l_4060.0_800.0 lab=RSELB1}
C {lab_pin.sym} 4060.0 820.0 0 0 {name=l_4060.0_820.0 lab=WSEL0}
C {lab_pin.sym} 4060.0 840.0 0 0 {name=l_4060.0_840.0 lab=WSEL1}
C {lab_pin.sym} 4060.0 860.0 0 0 {name=l_4060.0_860.0 lab=WEN_DRV}
C {lab_pin.sym} 4060.0 880.0 0 0 {name=l_4060.0_880.0 lab=DL3}
C {lab_pin.sym} 4120.0 720.0 0 0 {name=l_4120.0_720.0 lab=BL6}
C {lab_pin.sym} 4160.0 720.0 0 0 {name=l_4160.0_720.0 lab=BLN6}
C {lab_pin.sym} 4200.0 720.0 0 0 {name=l_4200.0_720.0 lab=BL7}
C {lab_pin.sym} 4240.0 720.0 2 0 {name=l_4240.0_720.0 lab=BLN7}
C {lab_pin.sym} 4340.0 760.0 2 0 {name=l_4340.0_760.0 lab=SAIN3}
C {lab_pin.sym} 4340.0 780.0 2 0 {name=l_4340.0_780.0 lab=SAINB3}
C {lab_pin.sym} 4280.0 720.0 2 0 {name=l_4280.0_720.0 lab=VDD}
C {lab_pin.sym} 4120.0 980.0 0 0 {name=l_4120.0_980.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 4200 1080.0 0 0 {name=xsa3 }
C {lab_pin.sym} 4100.0 1080.0 0 0 {name=l_4100.0_1080.0 lab=SE}
C {lab_pin.sym} 4100.0 1100.0 0 0 {name=l_4100.0_1100.0 lab=SAIN3}
C {lab_pin.sym} 4100.0 1120.0 0 0 {name=l_4100.0_1120.0 lab=SAINB3}
C {lab_pin.sym} 4300.0 1080.0 2 0 {name=l_4300.0_1080.0 lab=SAQ3}
C {lab_pin.sym} 4300.0 1100.0 2 0 {name=l_4300.0_1100.0 lab=SAQB3}
C {lab_pin.sym} 4160.0 1040.0 0 0 {name=l_4160.0_1040.0 lab=VDD}
C {lab_pin.sym} 4160.0 1220.0 0 0 {name=l_4160.0_1220.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 4900 0 0 0 {name=xol3 }
C {lab_pin.sym} 4800.0 0.0 0 0 {name=l_4800.0_0.0 lab=SAQ3}
C {lab_pin.sym} 4800.0 20.0 0 0 {name=l_4800.0_20.0 lab=SAQB3}
C {lab_pin.sym} 5000.0 0.0 2 0 {name=l_5000.0_0.0 lab=DOUT3}
C {lab_pin.sym} 4860.0 -40.0 0 0 {name=l_4860.0_-40.0 lab=VDD}
C {lab_pin.sym} 4860.0 100.0 0 0 {name=l_4860.0_100.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 4900 200.0 0 0 {name=xcp4 }
C {lab_pin.sym} 4760.0 200.0 0 0 {name=l_4760.0_200.0 lab=PCHB}
C {lab_pin.sym} 4760.0 220.0 0 0 {name=l_4760.0_220.0 lab=RSELB0}
C {lab_pin.sym} 4760.0 240.0 0 0 {name=l_4760.0_240.0 lab=RSELB1}
C {lab_pin.sym} 4760.0 260.0 0 0 {name=l_4760.0_260.0 lab=WSEL0}
C {lab_pin.sym} 4760.0 280.0 0 0 {name=l_4760.0_280.0 lab=WSEL1}
C {lab_pin.sym} 4760.0 300.0 0 0 {name=l_4760.0_300.0 lab=WEN_DRV}
C {lab_pin.sym} 4760.0 320.0 0 0 {name=l_4760.0_320.0 lab=DL4}
C {lab_pin.sym} 4820.0 160.0 0 0 {name=l_4820.0_160.0 lab=BL8}
C {lab_pin.sym} 4860.0 160.0 0 0 {name=l_4860.0_160.0 lab=BLN8}
C {lab_pin.sym} 4900.0 160.0 0 0 {name=l_4900.0_160.0 lab=BL9}
C {lab_pin.sym} 4940.0 160.0 2 0 {name=l_4940.0_160.0 lab=BLN9}
C {lab_pin.sym} 5040.0 200.0 2 0 {name=l_5040.0_200.0 lab=SAIN4}
C {lab_pin.sym} 5040.0 220.0 2 0 {name=l_5040.0_220.0 lab=SAINB4}
C {lab_pin.sym} 4980.0 160.0 2 0 {name=l_4980.0_160.0 lab=VDD}
C {lab_pin.sym} 4820.0 420.0 0 0 {name=l_4820.0_420.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 4900 520.0 0 0 {name=xsa4 }
C {lab_pin.sym} 4800.0 520.0 0 0 {name=l_4800.0_520.0 lab=SE}
C {lab_pin.sym} 4800.0 540.0 0 0 {name=l_4800.0_540.0 lab=SAIN4}
C {lab_pin.sym} 4800.0 560.0 0 0 {name=l_4800.0_560.0 lab=SAINB4}
C {lab_pin.sym} 5000.0 520.0 2 0 {name=l_5000.0_520.0 lab=SAQ4}
C {lab_pin.sym} 5000.0 540.0 2 0 {name=l_5000.0_540.0 lab=SAQB4}
C {lab_pin.sym} 4860.0 480.0 0 0 {name=l_4860.0_480.0 lab=VDD}
C {lab_pin.sym} 4860.0 660.0 0 0 {name=l_4860.0_660.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 4900 760.0 0 0 {name=xol4 }
C {lab_pin.sym} 4800.0 760.0 0 0 {name=l_4800.0_760.0 lab=SAQ4}
C {lab_pin.sym} 4800.0 780.0 0 0 {name=l_4800.0_780.0 lab=SAQB4}
C {lab_pin.sym} 5000.0 760.0 2 0 {name=l_5000.0_760.0 lab=DOUT4}
C {lab_pin.sym} 4860.0 720.0 0 0 {name=l_4860.0_720.0 lab=VDD}
C {lab_pin.sym} 4860.0 860.0 0 0 {name=l_4860.0_860.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 4900 960.0 0 0 {name=xcp5 }
C {lab_pin.sym} 4760.0 960.0 0 0 {name=l_4760.0_960.0 lab=PCHB}
C {lab_pin.sym} 4760.0 980.0 0 0 {name=l_4760.0_980.0 lab=RSELB0}
C {lab_pin.sym} 4760.0 1000.0 0 0 {name=l_4760.0_1000.0 lab=RSELB1}
C {lab_pin.sym} 4760.0 1020.0 0 0 {name=l_4760.0_1020.0 lab=WSEL0}
C {lab_pin.sym} 4760.0 1040.0 0 0 {name=l_4760.0_1040.0 lab=WSEL1}
C {lab_pin.sym} 4760.0 1060.0 0 0 {name=l_4760.0_1060.0 lab=WEN_DRV}
C {lab_pin.sym} 4760.0 1080.0 0 0 {name=l_4760.0_1080.0 lab=DL5}
C {lab_pin.sym} 4820.0 920.0 0 0 {name=l_4820.0_920.0 lab=BL10}
C {lab_pin.sym} 4860.0 920.0 0 0 {name=l_4860.0_920.0 lab=BLN10}
C {lab_pin.sym} 4900.0 920.0 0 0 {name=l_4900.0_920.0 lab=BL11}
C {lab_pin.sym} 4940.0 920.0 2 0 {name=l_4940.0_920.0 lab=BLN11}
C {lab_pin.sym} 5040.0 960.0 2 0 {name=l_5040.0_960.0 lab=SAIN5}
C {lab_pin.sym} 5040.0 980.0 2 0 {name=l_5040.0_980.0 lab=SAINB5}
C {lab_pin.sym} 4980.0 920.0 2 0 {name=l_4980.0_920.0 lab=VDD}
C {lab_pin.sym} 4820.0 1180.0 0 0 {name=l_4820.0_1180.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 5600 0 0 0 {name=xsa5 }
C {lab_pin.sym} 5500.0 0.0 0 0 {name=l_5500.0_0.0 lab=SE}
C {lab_pin.sym} 5500.0 20.0 0 0 {name=l_5500.0_20.0 lab=SAIN5}
C {lab_pin.sym} 5500.0 40.0 0 0 {name=l_5500.0_40.0 lab=SAINB5}
C {lab_pin.sym} 5700.0 0.0 2 0 {name=l_5700.0_0.0 lab=SAQ5}
C {lab_pin.sym} 5700.0 20.0 2 0 {name=l_5700.0_20.0 lab=SAQB5}
C {lab_pin.sym} 5560.0 -40.0 0 0 {name=l_5560.0_-40.0 lab=VDD}
C {lab_pin.sym} 5560.0 140.0 0 0 {name=l_5560.0_140.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 5600 240.0 0 0 {name=xol5 }
C {lab_pin.sym} 5500.0 240.0 0 0 {name=l_5500.0_240.0 lab=SAQ5}
C {lab_pin.sym} 5500.0 260.0 0 0 {name=l_5500.0_260.0 lab=SAQB5}
C {lab_pin.sym} 5700.0 240.0 2 0 {name=l_5700.0_240.0 lab=DOUT5}
C {lab_pin.sym} 5560.0 200.0 0 0 {name=l_5560.0_200.0 lab=VDD}
C {lab_pin.sym} 5560.0 340.0 0 0 {name=l_5560.0_340.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 5600 440.0 0 0 {name=xcp6 }
C {lab_pin.sym} 5460.0 440.0 0 0 {name=l_5460.0_440.0 lab=PCHB}
C {lab_pin.sym} 5460.0 460.0 0 0 {name=l_5460.0_460.0 lab=RSELB0}
C {lab_pin.sym} 5460.0 480.0 0 0 {name=l_5460.0_480.0 lab=RSELB1}
C {lab_pin.sym} 5460.0 500.0 0 0 {name=l_5460.0_500.0 lab=WSEL0}
C {lab_pin.sym} 5460.0 520.0 0 0 {name=l_5460.0_520.0 lab=WSEL1}
C {lab_pin.sym} 5460.0 540.0 0 0 {name=l_5460.0_540.0 lab=WEN_DRV}
C {lab_pin.sym} 5460.0 560.0 0 0 {name=l_5460.0_560.0 lab=DL6}
C {lab_pin.sym} 5520.0 400.0 0 0 {name=l_5520.0_400.0 lab=BL12}
C {lab_pin.sym} 5560.0 400.0 0 0 {name=l_5560.0_400.0 lab=BLN12}
C {lab_pin.sym} 5600.0 400.0 0 0 {name=l_5600.0_400.0 lab=BL13}
C {lab_pin.sym} 5640.0 400.0 2 0 {name=l_5640.0_400.0 lab=BLN13}
C {lab_pin.sym} 5740.0 440.0 2 0 {name=l_5740.0_440.0 lab=SAIN6}
C {lab_pin.sym} 5740.0 460.0 2 0 {name=l_5740.0_460.0 lab=SAINB6}
C {lab_pin.sym} 5680.0 400.0 2 0 {name=l_5680.0_400.0 lab=VDD}
C {lab_pin.sym} 5520.0 660.0 0 0 {name=l_5520.0_660.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 5600 760.0 0 0 {name=xsa6 }
C {lab_pin.sym} 5500.0 760.0 0 0 {name=l_5500.0_760.0 lab=SE}
C {lab_pin.sym} 5500.0 780.0 0 0 {name=l_5500.0_780.0 lab=SAIN6}
C {lab_pin.sym} 5500.0 800.0 0 0 {name=l_5500.0_800.0 lab=SAINB6}
C {lab_pin.sym} 5700.0 760.0 2 0 {name=l_5700.0_760.0 lab=SAQ6}
C {lab_pin.sym} 5700.0 780.0 2 0 {name=l_5700.0_780.0 lab=SAQB6}
C {lab_pin.sym} 5560.0 720.0 0 0 {name=l_5560.0_720.0 lab=VDD}
C {lab_pin.sym} 5560.0 900.0 0 0 {name=l_5560.0_900.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 5600 1000.0 0 0 {name=xol6 }
C {lab_pin.sym} 5500.0 1000.0 0 0 {name=l_5500.0_1000.0 lab=SAQ6}
C {lab_pin.sym} 5500.0 1020.0 0 0 {name=l_5500.0_1020.0 lab=SAQB6}
C {lab_pin.sym} 5700.0 1000.0 2 0 {name=l_5700.0_1000.0 lab=DOUT6}
C {lab_pin.sym} 5560.0 960.0 0 0 {name=l_5560.0_960.0 lab=VDD}
C {lab_pin.sym} 5560.0 1100.0 0 0 {name=l_5560.0_1100.0 lab=VSS}
C {../../colpath/xschem/colpath.sym} 6300 0 0 0 {name=xcp7 }
C {lab_pin.sym} 6160.0 0.0 0 0 {name=l_6160.0_0.0 lab=PCHB}
C {lab_pin.sym} 6160.0 20.0 0 0 {name=l_6160.0_20.0 lab=RSELB0}
C {lab_pin.sym} 6160.0 40.0 0 0 {name=l_6160.0_40.0 lab=RSELB1}
C {lab_pin.sym} 6160.0 60.0 0 0 {name=l_6160.0_60.0 lab=WSEL0}
C {lab_pin.sym} 6160.0 80.0 0 0 {name=l_6160.0_80.0 lab=WSEL1}
C {lab_pin.sym} 6160.0 100.0 0 0 {name=l_6160.0_100.0 lab=WEN_DRV}
C {lab_pin.sym} 6160.0 120.0 0 0 {name=l_6160.0_120.0 lab=DL7}
C {lab_pin.sym} 6220.0 -40.0 0 0 {name=l_6220.0_-40.0 lab=BL14}
C {lab_pin.sym} 6260.0 -40.0 0 0 {name=l_6260.0_-40.0 lab=BLN14}
C {lab_pin.sym} 6300.0 -40.0 0 0 {name=l_6300.0_-40.0 lab=BL15}
C {lab_pin.sym} 6340.0 -40.0 2 0 {name=l_6340.0_-40.0 lab=BLN15}
C {lab_pin.sym} 6440.0 0.0 2 0 {name=l_6440.0_0.0 lab=SAIN7}
C {lab_pin.sym} 6440.0 20.0 2 0 {name=l_6440.0_20.0 lab=SAINB7}
C {lab_pin.sym} 6380.0 -40.0 2 0 {name=l_6380.0_-40.0 lab=VDD}
C {lab_pin.sym} 6220.0 220.0 0 0 {name=l_6220.0_220.0 lab=VSS}
C {../../senseamp/xschem/senseamp.sym} 6300 320.0 0 0 {name=xsa7 }
C {lab_pin.sym} 6200.0 320.0 0 0 {name=l_6200.0_320.0 lab=SE}
C {lab_pin.sym} 6200.0 340.0 0 0 {name=l_6200.0_340.0 lab=SAIN7}
C {lab_pin.sym} 6200.0 360.0 0 0 {name=l_6200.0_360.0 lab=SAINB7}
C {lab_pin.sym} 6400.0 320.0 2 0 {name=l_6400.0_320.0 lab=SAQ7}
C {lab_pin.sym} 6400.0 340.0 2 0 {name=l_6400.0_340.0 lab=SAQB7}
C {lab_pin.sym} 6260.0 280.0 0 0 {name=l_6260.0_280.0 lab=VDD}
C {lab_pin.sym} 6260.0 460.0 0 0 {name=l_6260.0_460.0 lab=VSS}
C {../../plaquad/xschem/pq_outlat.sym} 6300 560.0 0 0 {name=xol7 }
C {lab_pin.sym} 6200.0 560.0 0 0 {name=l_6200.0_560.0 lab=SAQ7}
C {lab_pin.sym} 6200.0 580.0 0 0 {name=l_6200.0_580.0 lab=SAQB7}
C {lab_pin.sym} 6400.0 560.0 2 0 {name=l_6400.0_560.0 lab=DOUT7}
C {lab_pin.sym} 6260.0 520.0 0 0 {name=l_6260.0_520.0 lab=VDD}
C {lab_pin.sym} 6260.0 660.0 0 0 {name=l_6260.0_660.0 lab=VSS}
