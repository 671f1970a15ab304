v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control: self-timed; replica column 16 cells, 2 pulling RBL; SE when RBL trips DONE} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=CLK}
C {ipin.sym} -300 -170 0 0 {name=p1 lab=CE}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=WE}
C {opin.sym} -300 -110 0 0 {name=p3 lab=PCHB}
C {opin.sym} -300 -80 0 0 {name=p4 lab=WLEN}
C {opin.sym} -300 -50 0 0 {name=p5 lab=SE}
C {opin.sym} -300 -20 0 0 {name=p6 lab=WEN_DRV}
C {opin.sym} -300 10 0 0 {name=p7 lab=LHOLD}
C {iopin.sym} -300 40 0 0 {name=p8 lab=RBL}
C {iopin.sym} -300 70 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_DC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=DC_0}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=CLK}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MP_DC0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 2 0 {name=l_180_30 lab=DC_0}
C {lab_pin.sym} 140 0 0 0 {name=l_140_0 lab=CLK}
C {lab_pin.sym} 180 -30 2 0 {name=l_180_-30 lab=VDD}
C {lab_pin.sym} 180 0 2 0 {name=l_180_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN_DC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 2 0 {name=l_340_-30 lab=DC_1}
C {lab_pin.sym} 300 0 0 0 {name=l_300_0 lab=DC_0}
C {lab_pin.sym} 340 30 2 0 {name=l_340_30 lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l_340_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP_DC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 2 0 {name=l_500_30 lab=DC_1}
C {lab_pin.sym} 460 0 0 0 {name=l_460_0 lab=DC_0}
C {lab_pin.sym} 500 -30 2 0 {name=l_500_-30 lab=VDD}
C {lab_pin.sym} 500 0 2 0 {name=l_500_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN_DC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 2 0 {name=l_660_-30 lab=DC_2}
C {lab_pin.sym} 620 0 0 0 {name=l_620_0 lab=DC_1}
C {lab_pin.sym} 660 30 2 0 {name=l_660_30 lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l_660_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_DC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l_820_30 lab=DC_2}
C {lab_pin.sym} 780 0 0 0 {name=l_780_0 lab=DC_1}
C {lab_pin.sym} 820 -30 2 0 {name=l_820_-30 lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l_820_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN_DC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 2 0 {name=l_980_-30 lab=DC_3}
C {lab_pin.sym} 940 0 0 0 {name=l_940_0 lab=DC_2}
C {lab_pin.sym} 980 30 2 0 {name=l_980_30 lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l_980_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MP_DC3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 2 0 {name=l_1140_30 lab=DC_3}
C {lab_pin.sym} 1100 0 0 0 {name=l_1100_0 lab=DC_2}
C {lab_pin.sym} 1140 -30 2 0 {name=l_1140_-30 lab=VDD}
C {lab_pin.sym} 1140 0 2 0 {name=l_1140_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN_DC4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 2 0 {name=l_20_110 lab=CLKDB}
C {lab_pin.sym} -20 140 0 0 {name=l_-20_140 lab=DC_3}
C {lab_pin.sym} 20 170 2 0 {name=l_20_170 lab=VSS}
C {lab_pin.sym} 20 140 2 0 {name=l_20_140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 140 0 0 {name=MP_DC4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 2 0 {name=l_180_170 lab=CLKDB}
C {lab_pin.sym} 140 140 0 0 {name=l_140_140 lab=DC_3}
C {lab_pin.sym} 180 110 2 0 {name=l_180_110 lab=VDD}
C {lab_pin.sym} 180 140 2 0 {name=l_180_140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MN_GS_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 2 0 {name=l_340_110 lab=SB}
C {lab_pin.sym} 300 140 0 0 {name=l_300_140 lab=CLK}
C {lab_pin.sym} 340 170 2 0 {name=l_340_170 lab=GS_s0}
C {lab_pin.sym} 340 140 2 0 {name=l_340_140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 140 0 0 {name=MP_GS_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 2 0 {name=l_500_170 lab=SB}
C {lab_pin.sym} 460 140 0 0 {name=l_460_140 lab=CLK}
C {lab_pin.sym} 500 110 2 0 {name=l_500_110 lab=VDD}
C {lab_pin.sym} 500 140 2 0 {name=l_500_140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN_GS_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 110 2 0 {name=l_660_110 lab=GS_s0}
C {lab_pin.sym} 620 140 0 0 {name=l_620_140 lab=CLKDB}
C {lab_pin.sym} 660 170 2 0 {name=l_660_170 lab=GS_s1}
C {lab_pin.sym} 660 140 2 0 {name=l_660_140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MP_GS_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l_820_170 lab=SB}
C {lab_pin.sym} 780 140 0 0 {name=l_780_140 lab=CLKDB}
C {lab_pin.sym} 820 110 2 0 {name=l_820_110 lab=VDD}
C {lab_pin.sym} 820 140 2 0 {name=l_820_140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MN_GS_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 110 2 0 {name=l_980_110 lab=GS_s1}
C {lab_pin.sym} 940 140 0 0 {name=l_940_140 lab=CE}
C {lab_pin.sym} 980 170 2 0 {name=l_980_170 lab=VSS}
C {lab_pin.sym} 980 140 2 0 {name=l_980_140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 140 0 0 {name=MP_GS_2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 2 0 {name=l_1140_170 lab=SB}
C {lab_pin.sym} 1100 140 0 0 {name=l_1100_140 lab=CE}
C {lab_pin.sym} 1140 110 2 0 {name=l_1140_110 lab=VDD}
C {lab_pin.sym} 1140 140 2 0 {name=l_1140_140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN_GA_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=ACT}
C {lab_pin.sym} -20 280 0 0 {name=l_-20_280 lab=SB}
C {lab_pin.sym} 20 310 2 0 {name=l_20_310 lab=GA_s0}
C {lab_pin.sym} 20 280 2 0 {name=l_20_280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 280 0 0 {name=MP_GA_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 310 2 0 {name=l_180_310 lab=ACT}
C {lab_pin.sym} 140 280 0 0 {name=l_140_280 lab=SB}
C {lab_pin.sym} 180 250 2 0 {name=l_180_250 lab=VDD}
C {lab_pin.sym} 180 280 2 0 {name=l_180_280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=MN_GA_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 250 2 0 {name=l_340_250 lab=GA_s0}
C {lab_pin.sym} 300 280 0 0 {name=l_300_280 lab=ACTB}
C {lab_pin.sym} 340 310 2 0 {name=l_340_310 lab=VSS}
C {lab_pin.sym} 340 280 2 0 {name=l_340_280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=MP_GA_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 310 2 0 {name=l_500_310 lab=ACT}
C {lab_pin.sym} 460 280 0 0 {name=l_460_280 lab=ACTB}
C {lab_pin.sym} 500 250 2 0 {name=l_500_250 lab=VDD}
C {lab_pin.sym} 500 280 2 0 {name=l_500_280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MN_GAB_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 250 2 0 {name=l_660_250 lab=ACTB}
C {lab_pin.sym} 620 280 0 0 {name=l_620_280 lab=ACT}
C {lab_pin.sym} 660 310 2 0 {name=l_660_310 lab=GAB_s0}
C {lab_pin.sym} 660 280 2 0 {name=l_660_280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 280 0 0 {name=MP_GAB_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 2 0 {name=l_820_310 lab=ACTB}
C {lab_pin.sym} 780 280 0 0 {name=l_780_280 lab=ACT}
C {lab_pin.sym} 820 250 2 0 {name=l_820_250 lab=VDD}
C {lab_pin.sym} 820 280 2 0 {name=l_820_280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MN_GAB_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 2 0 {name=l_980_250 lab=GAB_s0}
C {lab_pin.sym} 940 280 0 0 {name=l_940_280 lab=X1}
C {lab_pin.sym} 980 310 2 0 {name=l_980_310 lab=GAB_s1}
C {lab_pin.sym} 980 280 2 0 {name=l_980_280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 280 0 0 {name=MP_GAB_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 310 2 0 {name=l_1140_310 lab=ACTB}
C {lab_pin.sym} 1100 280 0 0 {name=l_1100_280 lab=X1}
C {lab_pin.sym} 1140 250 2 0 {name=l_1140_250 lab=VDD}
C {lab_pin.sym} 1140 280 2 0 {name=l_1140_280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN_GAB_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l_20_390 lab=GAB_s1}
C {lab_pin.sym} -20 420 0 0 {name=l_-20_420 lab=X2}
C {lab_pin.sym} 20 450 2 0 {name=l_20_450 lab=VSS}
C {lab_pin.sym} 20 420 2 0 {name=l_20_420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 420 0 0 {name=MP_GAB_2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 450 2 0 {name=l_180_450 lab=ACTB}
C {lab_pin.sym} 140 420 0 0 {name=l_140_420 lab=X2}
C {lab_pin.sym} 180 390 2 0 {name=l_180_390 lab=VDD}
C {lab_pin.sym} 180 420 2 0 {name=l_180_420 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 0 {name=MN_DA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 390 2 0 {name=l_340_390 lab=DA_0}
C {lab_pin.sym} 300 420 0 0 {name=l_300_420 lab=ACT}
C {lab_pin.sym} 340 450 2 0 {name=l_340_450 lab=VSS}
C {lab_pin.sym} 340 420 2 0 {name=l_340_420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 420 0 0 {name=MP_DA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 450 2 0 {name=l_500_450 lab=DA_0}
C {lab_pin.sym} 460 420 0 0 {name=l_460_420 lab=ACT}
C {lab_pin.sym} 500 390 2 0 {name=l_500_390 lab=VDD}
C {lab_pin.sym} 500 420 2 0 {name=l_500_420 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MN_DA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 390 2 0 {name=l_660_390 lab=DA_1}
C {lab_pin.sym} 620 420 0 0 {name=l_620_420 lab=DA_0}
C {lab_pin.sym} 660 450 2 0 {name=l_660_450 lab=VSS}
C {lab_pin.sym} 660 420 2 0 {name=l_660_420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=MP_DA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 2 0 {name=l_820_450 lab=DA_1}
C {lab_pin.sym} 780 420 0 0 {name=l_780_420 lab=DA_0}
C {lab_pin.sym} 820 390 2 0 {name=l_820_390 lab=VDD}
C {lab_pin.sym} 820 420 2 0 {name=l_820_420 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 420 0 0 {name=MN_DA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 390 2 0 {name=l_980_390 lab=DA_2}
C {lab_pin.sym} 940 420 0 0 {name=l_940_420 lab=DA_1}
C {lab_pin.sym} 980 450 2 0 {name=l_980_450 lab=VSS}
C {lab_pin.sym} 980 420 2 0 {name=l_980_420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=MP_DA2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 2 0 {name=l_1140_450 lab=DA_2}
C {lab_pin.sym} 1100 420 0 0 {name=l_1100_420 lab=DA_1}
C {lab_pin.sym} 1140 390 2 0 {name=l_1140_390 lab=VDD}
C {lab_pin.sym} 1140 420 2 0 {name=l_1140_420 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN_DA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 2 0 {name=l_20_530 lab=ACTD}
C {lab_pin.sym} -20 560 0 0 {name=l_-20_560 lab=DA_2}
C {lab_pin.sym} 20 590 2 0 {name=l_20_590 lab=VSS}
C {lab_pin.sym} 20 560 2 0 {name=l_20_560 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 560 0 0 {name=MP_DA3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 590 2 0 {name=l_180_590 lab=ACTD}
C {lab_pin.sym} 140 560 0 0 {name=l_140_560 lab=DA_2}
C {lab_pin.sym} 180 530 2 0 {name=l_180_530 lab=VDD}
C {lab_pin.sym} 180 560 2 0 {name=l_180_560 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 560 0 0 {name=MP_GP_0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 590 2 0 {name=l_340_590 lab=PCHN}
C {lab_pin.sym} 300 560 0 0 {name=l_300_560 lab=ACT}
C {lab_pin.sym} 340 530 2 0 {name=l_340_530 lab=GP_s0}
C {lab_pin.sym} 340 560 2 0 {name=l_340_560 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 0 0 {name=MN_GP_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 530 2 0 {name=l_500_530 lab=PCHN}
C {lab_pin.sym} 460 560 0 0 {name=l_460_560 lab=ACT}
C {lab_pin.sym} 500 590 2 0 {name=l_500_590 lab=VSS}
C {lab_pin.sym} 500 560 2 0 {name=l_500_560 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 560 0 0 {name=MP_GP_1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 590 2 0 {name=l_660_590 lab=GP_s0}
C {lab_pin.sym} 620 560 0 0 {name=l_620_560 lab=ACTD}
C {lab_pin.sym} 660 530 2 0 {name=l_660_530 lab=VDD}
C {lab_pin.sym} 660 560 2 0 {name=l_660_560 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MN_GP_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 2 0 {name=l_820_530 lab=PCHN}
C {lab_pin.sym} 780 560 0 0 {name=l_780_560 lab=ACTD}
C {lab_pin.sym} 820 590 2 0 {name=l_820_590 lab=VSS}
C {lab_pin.sym} 820 560 2 0 {name=l_820_560 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=MN_PI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 2 0 {name=l_980_530 lab=PCHI}
C {lab_pin.sym} 940 560 0 0 {name=l_940_560 lab=PCHN}
C {lab_pin.sym} 980 590 2 0 {name=l_980_590 lab=VSS}
C {lab_pin.sym} 980 560 2 0 {name=l_980_560 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 560 0 0 {name=MP_PI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 590 2 0 {name=l_1140_590 lab=PCHI}
C {lab_pin.sym} 1100 560 0 0 {name=l_1100_560 lab=PCHN}
C {lab_pin.sym} 1140 530 2 0 {name=l_1140_530 lab=VDD}
C {lab_pin.sym} 1140 560 2 0 {name=l_1140_560 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN_PO W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l_20_670 lab=PCHB}
C {lab_pin.sym} -20 700 0 0 {name=l_-20_700 lab=PCHN}
C {lab_pin.sym} 20 730 2 0 {name=l_20_730 lab=VSS}
C {lab_pin.sym} 20 700 2 0 {name=l_20_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 700 0 0 {name=MP_PO W=4.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 730 2 0 {name=l_180_730 lab=PCHB}
C {lab_pin.sym} 140 700 0 0 {name=l_140_700 lab=PCHN}
C {lab_pin.sym} 180 670 2 0 {name=l_180_670 lab=VDD}
C {lab_pin.sym} 180 700 2 0 {name=l_180_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=MN_LH W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 670 2 0 {name=l_340_670 lab=LHOLD}
C {lab_pin.sym} 300 700 0 0 {name=l_300_700 lab=PCHN}
C {lab_pin.sym} 340 730 2 0 {name=l_340_730 lab=VSS}
C {lab_pin.sym} 340 700 2 0 {name=l_340_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 700 0 0 {name=MP_LH W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 730 2 0 {name=l_500_730 lab=LHOLD}
C {lab_pin.sym} 460 700 0 0 {name=l_460_700 lab=PCHN}
C {lab_pin.sym} 500 670 2 0 {name=l_500_670 lab=VDD}
C {lab_pin.sym} 500 700 2 0 {name=l_500_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=MN_GW_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 2 0 {name=l_660_670 lab=WLN}
C {lab_pin.sym} 620 700 0 0 {name=l_620_700 lab=ACT}
C {lab_pin.sym} 660 730 2 0 {name=l_660_730 lab=GW_s0}
C {lab_pin.sym} 660 700 2 0 {name=l_660_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MP_GW_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 2 0 {name=l_820_730 lab=WLN}
C {lab_pin.sym} 780 700 0 0 {name=l_780_700 lab=ACT}
C {lab_pin.sym} 820 670 2 0 {name=l_820_670 lab=VDD}
C {lab_pin.sym} 820 700 2 0 {name=l_820_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=MN_GW_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 2 0 {name=l_980_670 lab=GW_s0}
C {lab_pin.sym} 940 700 0 0 {name=l_940_700 lab=ACTD}
C {lab_pin.sym} 980 730 2 0 {name=l_980_730 lab=VSS}
C {lab_pin.sym} 980 700 2 0 {name=l_980_700 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MP_GW_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 730 2 0 {name=l_1140_730 lab=WLN}
C {lab_pin.sym} 1100 700 0 0 {name=l_1100_700 lab=ACTD}
C {lab_pin.sym} 1140 670 2 0 {name=l_1140_670 lab=VDD}
C {lab_pin.sym} 1140 700 2 0 {name=l_1140_700 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN_WO W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 2 0 {name=l_20_810 lab=WLEN}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 lab=WLN}
C {lab_pin.sym} 20 870 2 0 {name=l_20_870 lab=VSS}
C {lab_pin.sym} 20 840 2 0 {name=l_20_840 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 840 0 0 {name=MP_WO W=4.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 870 2 0 {name=l_180_870 lab=WLEN}
C {lab_pin.sym} 140 840 0 0 {name=l_140_840 lab=WLN}
C {lab_pin.sym} 180 810 2 0 {name=l_180_810 lab=VDD}
C {lab_pin.sym} 180 840 2 0 {name=l_180_840 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=MN_TG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 2 0 {name=l_340_810 lab=LWE}
C {lab_pin.sym} 300 840 0 0 {name=l_300_840 lab=PCHN}
C {lab_pin.sym} 340 870 2 0 {name=l_340_870 lab=WE}
C {lab_pin.sym} 340 840 2 0 {name=l_340_840 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 840 0 0 {name=MP_TG W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 870 2 0 {name=l_500_870 lab=LWE}
C {lab_pin.sym} 460 840 0 0 {name=l_460_840 lab=PCHI}
C {lab_pin.sym} 500 810 2 0 {name=l_500_810 lab=WE}
C {lab_pin.sym} 500 840 2 0 {name=l_500_840 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 840 0 0 {name=MP_FB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 2 0 {name=l_660_870 lab=FB_p}
C {lab_pin.sym} 620 840 0 0 {name=l_620_840 lab=WERB}
C {lab_pin.sym} 660 810 2 0 {name=l_660_810 lab=VDD}
C {lab_pin.sym} 660 840 2 0 {name=l_660_840 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=MP_FB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 2 0 {name=l_820_870 lab=LWE}
C {lab_pin.sym} 780 840 0 0 {name=l_780_840 lab=PCHN}
C {lab_pin.sym} 820 810 2 0 {name=l_820_810 lab=FB_p}
C {lab_pin.sym} 820 840 2 0 {name=l_820_840 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=MN_FB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 2 0 {name=l_980_810 lab=LWE}
C {lab_pin.sym} 940 840 0 0 {name=l_940_840 lab=PCHI}
C {lab_pin.sym} 980 870 2 0 {name=l_980_870 lab=FB_n}
C {lab_pin.sym} 980 840 2 0 {name=l_980_840 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 840 0 0 {name=MN_FB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 810 2 0 {name=l_1140_810 lab=FB_n}
C {lab_pin.sym} 1100 840 0 0 {name=l_1100_840 lab=WERB}
C {lab_pin.sym} 1140 870 2 0 {name=l_1140_870 lab=VSS}
C {lab_pin.sym} 1140 840 2 0 {name=l_1140_840 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MN_WR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 2 0 {name=l_20_950 lab=WERB}
C {lab_pin.sym} -20 980 0 0 {name=l_-20_980 lab=LWE}
C {lab_pin.sym} 20 1010 2 0 {name=l_20_1010 lab=VSS}
C {lab_pin.sym} 20 980 2 0 {name=l_20_980 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 980 0 0 {name=MP_WR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1010 2 0 {name=l_180_1010 lab=WERB}
C {lab_pin.sym} 140 980 0 0 {name=l_140_980 lab=LWE}
C {lab_pin.sym} 180 950 2 0 {name=l_180_950 lab=VDD}
C {lab_pin.sym} 180 980 2 0 {name=l_180_980 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 980 0 0 {name=MN_WR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 950 2 0 {name=l_340_950 lab=WER}
C {lab_pin.sym} 300 980 0 0 {name=l_300_980 lab=WERB}
C {lab_pin.sym} 340 1010 2 0 {name=l_340_1010 lab=VSS}
C {lab_pin.sym} 340 980 2 0 {name=l_340_980 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 980 0 0 {name=MP_WR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1010 2 0 {name=l_500_1010 lab=WER}
C {lab_pin.sym} 460 980 0 0 {name=l_460_980 lab=WERB}
C {lab_pin.sym} 500 950 2 0 {name=l_500_950 lab=VDD}
C {lab_pin.sym} 500 980 2 0 {name=l_500_980 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 980 0 0 {name=MP_RPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 2 0 {name=l_660_1010 lab=RBL}
C {lab_pin.sym} 620 980 0 0 {name=l_620_980 lab=PCHI}
C {lab_pin.sym} 660 950 2 0 {name=l_660_950 lab=VDD}
C {lab_pin.sym} 660 980 2 0 {name=l_660_980 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=MN_DN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 2 0 {name=l_820_950 lab=DONE}
C {lab_pin.sym} 780 980 0 0 {name=l_780_980 lab=RBL}
C {lab_pin.sym} 820 1010 2 0 {name=l_820_1010 lab=VSS}
C {lab_pin.sym} 820 980 2 0 {name=l_820_980 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 980 0 0 {name=MP_DN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 2 0 {name=l_980_1010 lab=DONE}
C {lab_pin.sym} 940 980 0 0 {name=l_940_980 lab=RBL}
C {lab_pin.sym} 980 950 2 0 {name=l_980_950 lab=VDD}
C {lab_pin.sym} 980 980 2 0 {name=l_980_980 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=MN_G1_0 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 950 2 0 {name=l_1140_950 lab=X1}
C {lab_pin.sym} 1100 980 0 0 {name=l_1100_980 lab=DONE}
C {lab_pin.sym} 1140 1010 2 0 {name=l_1140_1010 lab=G1_s0}
C {lab_pin.sym} 1140 980 2 0 {name=l_1140_980 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MP_G1_0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 2 0 {name=l_20_1150 lab=X1}
C {lab_pin.sym} -20 1120 0 0 {name=l_-20_1120 lab=DONE}
C {lab_pin.sym} 20 1090 2 0 {name=l_20_1090 lab=VDD}
C {lab_pin.sym} 20 1120 2 0 {name=l_20_1120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 1120 0 0 {name=MN_G1_1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1090 2 0 {name=l_180_1090 lab=G1_s0}
C {lab_pin.sym} 140 1120 0 0 {name=l_140_1120 lab=WERB}
C {lab_pin.sym} 180 1150 2 0 {name=l_180_1150 lab=VSS}
C {lab_pin.sym} 180 1120 2 0 {name=l_180_1120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1120 0 0 {name=MP_G1_1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1150 2 0 {name=l_340_1150 lab=X1}
C {lab_pin.sym} 300 1120 0 0 {name=l_300_1120 lab=WERB}
C {lab_pin.sym} 340 1090 2 0 {name=l_340_1090 lab=VDD}
C {lab_pin.sym} 340 1120 2 0 {name=l_340_1120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 1120 0 0 {name=MN_DW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1090 2 0 {name=l_500_1090 lab=DW_in}
C {lab_pin.sym} 460 1120 0 0 {name=l_460_1120 lab=DONE}
C {lab_pin.sym} 500 1150 2 0 {name=l_500_1150 lab=VSS}
C {lab_pin.sym} 500 1120 2 0 {name=l_500_1120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1120 0 0 {name=MP_DW W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1150 2 0 {name=l_660_1150 lab=DW_in}
C {lab_pin.sym} 620 1120 0 0 {name=l_620_1120 lab=DONE}
C {lab_pin.sym} 660 1090 2 0 {name=l_660_1090 lab=VDD}
C {lab_pin.sym} 660 1120 2 0 {name=l_660_1120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MN_DW0 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 2 0 {name=l_820_1090 lab=DW_0}
C {lab_pin.sym} 780 1120 0 0 {name=l_780_1120 lab=DW_in}
C {lab_pin.sym} 820 1150 2 0 {name=l_820_1150 lab=VSS}
C {lab_pin.sym} 820 1120 2 0 {name=l_820_1120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 1120 0 0 {name=MP_DW0 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1150 2 0 {name=l_980_1150 lab=DW_0}
C {lab_pin.sym} 940 1120 0 0 {name=l_940_1120 lab=DW_in}
C {lab_pin.sym} 980 1090 2 0 {name=l_980_1090 lab=VDD}
C {lab_pin.sym} 980 1120 2 0 {name=l_980_1120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1120 0 0 {name=MN_DW1 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1090 2 0 {name=l_1140_1090 lab=DW_1}
C {lab_pin.sym} 1100 1120 0 0 {name=l_1100_1120 lab=DW_0}
C {lab_pin.sym} 1140 1150 2 0 {name=l_1140_1150 lab=VSS}
C {lab_pin.sym} 1140 1120 2 0 {name=l_1140_1120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MP_DW1 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=DW_1}
C {lab_pin.sym} -20 1260 0 0 {name=l_-20_1260 lab=DW_0}
C {lab_pin.sym} 20 1230 2 0 {name=l_20_1230 lab=VDD}
C {lab_pin.sym} 20 1260 2 0 {name=l_20_1260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 1260 0 0 {name=MN_DW2 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1230 2 0 {name=l_180_1230 lab=DW_2}
C {lab_pin.sym} 140 1260 0 0 {name=l_140_1260 lab=DW_1}
C {lab_pin.sym} 180 1290 2 0 {name=l_180_1290 lab=VSS}
C {lab_pin.sym} 180 1260 2 0 {name=l_180_1260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1260 0 0 {name=MP_DW2 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1290 2 0 {name=l_340_1290 lab=DW_2}
C {lab_pin.sym} 300 1260 0 0 {name=l_300_1260 lab=DW_1}
C {lab_pin.sym} 340 1230 2 0 {name=l_340_1230 lab=VDD}
C {lab_pin.sym} 340 1260 2 0 {name=l_340_1260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 1260 0 0 {name=MN_DW3 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1230 2 0 {name=l_500_1230 lab=DW_3}
C {lab_pin.sym} 460 1260 0 0 {name=l_460_1260 lab=DW_2}
C {lab_pin.sym} 500 1290 2 0 {name=l_500_1290 lab=VSS}
C {lab_pin.sym} 500 1260 2 0 {name=l_500_1260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1260 0 0 {name=MP_DW3 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1290 2 0 {name=l_660_1290 lab=DW_3}
C {lab_pin.sym} 620 1260 0 0 {name=l_620_1260 lab=DW_2}
C {lab_pin.sym} 660 1230 2 0 {name=l_660_1230 lab=VDD}
C {lab_pin.sym} 660 1260 2 0 {name=l_660_1260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1260 0 0 {name=MN_DW4 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 2 0 {name=l_820_1230 lab=DONEW}
C {lab_pin.sym} 780 1260 0 0 {name=l_780_1260 lab=DW_3}
C {lab_pin.sym} 820 1290 2 0 {name=l_820_1290 lab=VSS}
C {lab_pin.sym} 820 1260 2 0 {name=l_820_1260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 1260 0 0 {name=MP_DW4 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1290 2 0 {name=l_980_1290 lab=DONEW}
C {lab_pin.sym} 940 1260 0 0 {name=l_940_1260 lab=DW_3}
C {lab_pin.sym} 980 1230 2 0 {name=l_980_1230 lab=VDD}
C {lab_pin.sym} 980 1260 2 0 {name=l_980_1260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1260 0 0 {name=MN_G2_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1230 2 0 {name=l_1140_1230 lab=X2}
C {lab_pin.sym} 1100 1260 0 0 {name=l_1100_1260 lab=DONEW}
C {lab_pin.sym} 1140 1290 2 0 {name=l_1140_1290 lab=G2_s0}
C {lab_pin.sym} 1140 1260 2 0 {name=l_1140_1260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP_G2_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 2 0 {name=l_20_1430 lab=X2}
C {lab_pin.sym} -20 1400 0 0 {name=l_-20_1400 lab=DONEW}
C {lab_pin.sym} 20 1370 2 0 {name=l_20_1370 lab=VDD}
C {lab_pin.sym} 20 1400 2 0 {name=l_20_1400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 1400 0 0 {name=MN_G2_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1370 2 0 {name=l_180_1370 lab=G2_s0}
C {lab_pin.sym} 140 1400 0 0 {name=l_140_1400 lab=WER}
C {lab_pin.sym} 180 1430 2 0 {name=l_180_1430 lab=VSS}
C {lab_pin.sym} 180 1400 2 0 {name=l_180_1400 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=MP_G2_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1430 2 0 {name=l_340_1430 lab=X2}
C {lab_pin.sym} 300 1400 0 0 {name=l_300_1400 lab=WER}
C {lab_pin.sym} 340 1370 2 0 {name=l_340_1370 lab=VDD}
C {lab_pin.sym} 340 1400 2 0 {name=l_340_1400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=MN_GE_0 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1370 2 0 {name=l_500_1370 lab=SE}
C {lab_pin.sym} 460 1400 0 0 {name=l_460_1400 lab=X1}
C {lab_pin.sym} 500 1430 2 0 {name=l_500_1430 lab=GE_s0}
C {lab_pin.sym} 500 1400 2 0 {name=l_500_1400 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MP_GE_0 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1430 2 0 {name=l_660_1430 lab=SE}
C {lab_pin.sym} 620 1400 0 0 {name=l_620_1400 lab=X1}
C {lab_pin.sym} 660 1370 2 0 {name=l_660_1370 lab=VDD}
C {lab_pin.sym} 660 1400 2 0 {name=l_660_1400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN_GE_1 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 2 0 {name=l_820_1370 lab=GE_s0}
C {lab_pin.sym} 780 1400 0 0 {name=l_780_1400 lab=SEQB}
C {lab_pin.sym} 820 1430 2 0 {name=l_820_1430 lab=VSS}
C {lab_pin.sym} 820 1400 2 0 {name=l_820_1400 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=MP_GE_1 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1430 2 0 {name=l_980_1430 lab=SE}
C {lab_pin.sym} 940 1400 0 0 {name=l_940_1400 lab=SEQB}
C {lab_pin.sym} 980 1370 2 0 {name=l_980_1370 lab=VDD}
C {lab_pin.sym} 980 1400 2 0 {name=l_980_1400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=MN_GEB_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1370 2 0 {name=l_1140_1370 lab=SEQB}
C {lab_pin.sym} 1100 1400 0 0 {name=l_1100_1400 lab=SE}
C {lab_pin.sym} 1140 1430 2 0 {name=l_1140_1430 lab=GEB_s0}
C {lab_pin.sym} 1140 1400 2 0 {name=l_1140_1400 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP_GEB_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 2 0 {name=l_20_1570 lab=SEQB}
C {lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=SE}
C {lab_pin.sym} 20 1510 2 0 {name=l_20_1510 lab=VDD}
C {lab_pin.sym} 20 1540 2 0 {name=l_20_1540 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 1540 0 0 {name=MN_GEB_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1510 2 0 {name=l_180_1510 lab=GEB_s0}
C {lab_pin.sym} 140 1540 0 0 {name=l_140_1540 lab=CLK}
C {lab_pin.sym} 180 1570 2 0 {name=l_180_1570 lab=VSS}
C {lab_pin.sym} 180 1540 2 0 {name=l_180_1540 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=MP_GEB_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1570 2 0 {name=l_340_1570 lab=SEQB}
C {lab_pin.sym} 300 1540 0 0 {name=l_300_1540 lab=CLK}
C {lab_pin.sym} 340 1510 2 0 {name=l_340_1510 lab=VDD}
C {lab_pin.sym} 340 1540 2 0 {name=l_340_1540 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 1540 0 0 {name=MN_GD_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1510 2 0 {name=l_500_1510 lab=WDN}
C {lab_pin.sym} 460 1540 0 0 {name=l_460_1540 lab=PCHI}
C {lab_pin.sym} 500 1570 2 0 {name=l_500_1570 lab=GD_s0}
C {lab_pin.sym} 500 1540 2 0 {name=l_500_1540 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1540 0 0 {name=MP_GD_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 2 0 {name=l_660_1570 lab=WDN}
C {lab_pin.sym} 620 1540 0 0 {name=l_620_1540 lab=PCHI}
C {lab_pin.sym} 660 1510 2 0 {name=l_660_1510 lab=VDD}
C {lab_pin.sym} 660 1540 2 0 {name=l_660_1540 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1540 0 0 {name=MN_GD_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1510 2 0 {name=l_820_1510 lab=GD_s0}
C {lab_pin.sym} 780 1540 0 0 {name=l_780_1540 lab=WER}
C {lab_pin.sym} 820 1570 2 0 {name=l_820_1570 lab=VSS}
C {lab_pin.sym} 820 1540 2 0 {name=l_820_1540 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 1540 0 0 {name=MP_GD_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 2 0 {name=l_980_1570 lab=WDN}
C {lab_pin.sym} 940 1540 0 0 {name=l_940_1540 lab=WER}
C {lab_pin.sym} 980 1510 2 0 {name=l_980_1510 lab=VDD}
C {lab_pin.sym} 980 1540 2 0 {name=l_980_1540 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1540 0 0 {name=MN_WD W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1510 2 0 {name=l_1140_1510 lab=WEN_DRV}
C {lab_pin.sym} 1100 1540 0 0 {name=l_1100_1540 lab=WDN}
C {lab_pin.sym} 1140 1570 2 0 {name=l_1140_1570 lab=VSS}
C {lab_pin.sym} 1140 1540 2 0 {name=l_1140_1540 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP_WD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 2 0 {name=l_20_1710 lab=WEN_DRV}
C {lab_pin.sym} -20 1680 0 0 {name=l_-20_1680 lab=WDN}
C {lab_pin.sym} 20 1650 2 0 {name=l_20_1650 lab=VDD}
C {lab_pin.sym} 20 1680 2 0 {name=l_20_1680 lab=VDD}
C {../../rowdec/xschem/rowdec_drv.sym} 0 2020 0 0 {name=xrwl }
C {lab_pin.sym} -100.0 2020.0 0 0 {name=l_-100.0_2020.0 lab=ACT}
C {lab_pin.sym} -100.0 2040.0 0 0 {name=l_-100.0_2040.0 lab=DA_1}
C {lab_pin.sym} -100.0 2060.0 0 0 {name=l_-100.0_2060.0 lab=VDD}
C {lab_pin.sym} 100.0 2020.0 2 0 {name=l_100.0_2020.0 lab=RWL}
C {lab_pin.sym} -40.0 1980.0 0 0 {name=l_-40.0_1980.0 lab=VDD}
C {lab_pin.sym} -40.0 2160.0 0 0 {name=l_-40.0_2160.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 400 2020 0 0 {name=xr0 }
C {lab_pin.sym} 300.0 2020.0 0 0 {name=l_300.0_2020.0 lab=RWL}
C {lab_pin.sym} 360.0 1980.0 0 0 {name=l_360.0_1980.0 lab=RBL}
C {lab_pin.sym} 400.0 1980.0 0 0 {name=l_400.0_1980.0 lab=VDD}
C {lab_pin.sym} 440.0 1980.0 2 0 {name=l_440.0_1980.0 lab=VDD}
C {lab_pin.sym} 360.0 2100.0 0 0 {name=l_360.0_2100.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 800 2020 0 0 {name=xr1 }
C {lab_pin.sym} 700.0 2020.0 0 0 {name=l_700.0_2020.0 lab=RWL}
C {lab_pin.sym} 760.0 1980.0 0 0 {name=l_760.0_1980.0 lab=RBL}
C {lab_pin.sym} 800.0 1980.0 0 0 {name=l_800.0_1980.0 lab=VDD}
C {lab_pin.sym} 840.0 1980.0 2 0 {name=l_840.0_1980.0 lab=VDD}
C {lab_pin.sym} 760.0 2100.0 0 0 {name=l_760.0_2100.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1200 2020 0 0 {name=xr2 }
C {lab_pin.sym} 1100.0 2020.0 0 0 {name=l_1100.0_2020.0 lab=VSS}
C {lab_pin.sym} 1160.0 1980.0 0 0 {name=l_1160.0_1980.0 lab=RBL}
C {lab_pin.sym} 1200.0 1980.0 0 0 {name=l_1200.0_1980.0 lab=VDD}
C {lab_pin.sym} 1240.0 1980.0 2 0 {name=l_1240.0_1980.0 lab=VDD}
C {lab_pin.sym} 1160.0 2100.0 0 0 {name=l_1160.0_2100.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1600 2020 0 0 {name=xr3 }
C {lab_pin.sym} 1500.0 2020.0 0 0 {name=l_1500.0_2020.0 lab=VSS}
C {lab_pin.sym} 1560.0 1980.0 0 0 {name=l_1560.0_1980.0 lab=RBL}
C {lab_pin.sym} 1600.0 1980.0 0 0 {name=l_1600.0_1980.0 lab=VDD}
C {lab_pin.sym} 1640.0 1980.0 2 0 {name=l_1640.0_1980.0 lab=VDD}
C {lab_pin.sym} 1560.0 2100.0 0 0 {name=l_1560.0_2100.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 2000 2020 0 0 {name=xr4 }
C {lab_pin.sym} 1900.0 2020.0 0 0 {name=l_1900.0_2020.0 lab=VSS}
C {lab_pin.sym} 1960.0 1980.0 0 0 {name=l_1960.0_1980.0 lab=RBL}
C {lab_pin.sym} 2000.0 1980.0 0 0 {name=l_2000.0_1980.0 lab=VDD}
C {lab_pin.sym} 2040.0 1980.0 2 0 {name=l_2040.0_1980.0 lab=VDD}
C {lab_pin.sym} 1960.0 2100.0 0 0 {name=l_1960.0_2100.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 0 2420 0 0 {name=xr5 }
C {lab_pin.sym} -100.0 2420.0 0 0 {name=l_-100.0_2420.0 lab=VSS}
C {lab_pin.sym} -40.0 2380.0 0 0 {name=l_-40.0_2380.0 lab=RBL}
C {lab_pin.sym} 0.0 2380.0 0 0 {name=l_0.0_2380.0 lab=VDD}
C {lab_pin.sym} 40.0 2380.0 2 0 {name=l_40.0_2380.0 lab=VDD}
C {lab_pin.sym} -40.0 2500.0 0 0 {name=l_-40.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 400 2420 0 0 {name=xr6 }
C {lab_pin.sym} 300.0 2420.0 0 0 {name=l_300.0_2420.0 lab=VSS}
C {lab_pin.sym} 360.0 2380.0 0 0 {name=l_360.0_2380.0 lab=RBL}
C {lab_pin.sym} 400.0 2380.0 0 0 {name=l_400.0_2380.0 lab=VDD}
C {lab_pin.sym} 440.0 2380.0 2 0 {name=l_440.0_2380.0 lab=VDD}
C {lab_pin.sym} 360.0 2500.0 0 0 {name=l_360.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 800 2420 0 0 {name=xr7 }
C {lab_pin.sym} 700.0 2420.0 0 0 {name=l_700.0_2420.0 lab=VSS}
C {lab_pin.sym} 760.0 2380.0 0 0 {name=l_760.0_2380.0 lab=RBL}
C {lab_pin.sym} 800.0 2380.0 0 0 {name=l_800.0_2380.0 lab=VDD}
C {lab_pin.sym} 840.0 2380.0 2 0 {name=l_840.0_2380.0 lab=VDD}
C {lab_pin.sym} 760.0 2500.0 0 0 {name=l_760.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1200 2420 0 0 {name=xr8 }
C {lab_pin.sym} 1100.0 2420.0 0 0 {name=l_1100.0_2420.0 lab=VSS}
C {lab_pin.sym} 1160.0 2380.0 0 0 {name=l_1160.0_2380.0 lab=RBL}
C {lab_pin.sym} 1200.0 2380.0 0 0 {name=l_1200.0_2380.0 lab=VDD}
C {lab_pin.sym} 1240.0 2380.0 2 0 {name=l_1240.0_2380.0 lab=VDD}
C {lab_pin.sym} 1160.0 2500.0 0 0 {name=l_1160.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1600 2420 0 0 {name=xr9 }
C {lab_pin.sym} 1500.0 2420.0 0 0 {name=l_1500.0_2420.0 lab=VSS}
C {lab_pin.sym} 1560.0 2380.0 0 0 {name=l_1560.0_2380.0 lab=RBL}
C {lab_pin.sym} 1600.0 2380.0 0 0 {name=l_1600.0_2380.0 lab=VDD}
C {lab_pin.sym} 1640.0 2380.0 2 0 {name=l_1640.0_2380.0 lab=VDD}
C {lab_pin.sym} 1560.0 2500.0 0 0 {name=l_1560.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 2000 2420 0 0 {name=xr10 }
C {lab_pin.sym} 1900.0 2420.0 0 0 {name=l_1900.0_2420.0 lab=VSS}
C {lab_pin.sym} 1960.0 2380.0 0 0 {name=l_1960.0_2380.0 lab=RBL}
C {lab_pin.sym} 2000.0 2380.0 0 0 {name=l_2000.0_2380.0 lab=VDD}
C {lab_pin.sym} 2040.0 2380.0 2 0 {name=l_2040.0_2380.0 lab=VDD}
C {lab_pin.sym} 1960.0 2500.0 0 0 {name=l_1960.0_2500.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 0 2820 0 0 {name=xr11 }
C {lab_pin.sym} -100.0 2820.0 0 0 {name=l_-100.0_2820.0 lab=VSS}
C {lab_pin.sym} -40.0 2780.0 0 0 {name=l_-40.0_2780.0 lab=RBL}
C {lab_pin.sym} 0.0 2780.0 0 0 {name=l_0.0_2780.0 lab=VDD}
C {lab_pin.sym} 40.0 2780.0 2 0 {name=l_40.0_2780.0 lab=VDD}
C {lab_pin.sym} -40.0 2900.0 0 0 {name=l_-40.0_2900.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 400 2820 0 0 {name=xr12 }
C {lab_pin.sym} 300.0 2820.0 0 0 {name=l_300.0_2820.0 lab=VSS}
C {lab_pin.sym} 360.0 2780.0 0 0 {name=l_360.0_2780.0 lab=RBL}
C {lab_pin.sym} 400.0 2780.0 0 0 {name=l_400.0_2780.0 lab=VDD}
C {lab_pin.sym} 440.0 2780.0 2 0 {name=l_440.0_2780.0 lab=VDD}
C {lab_pin.sym} 360.0 2900.0 0 0 {name=l_360.0_2900.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 800 2820 0 0 {name=xr13 }
C {lab_pin.sym} 700.0 2820.0 0 0 {name=l_700.0_2820.0 lab=VSS}
C {lab_pin.sym} 760.0 2780.0 0 0 {name=l_760.0_2780.0 lab=RBL}
C {lab_pin.sym} 800.0 2780.0 0 0 {name=l_800.0_2780.0 lab=VDD}
C {lab_pin.sym} 840.0 2780.0 2 0 {name=l_840.0_2780.0 lab=VDD}
C {lab_pin.sym} 760.0 2900.0 0 0 {name=l_760.0_2900.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1200 2820 0 0 {name=xr14 }
C {lab_pin.sym} 1100.0 2820.0 0 0 {name=l_1100.0_2820.0 lab=VSS}
C {lab_pin.sym} 1160.0 2780.0 0 0 {name=l_1160.0_2780.0 lab=RBL}
C {lab_pin.sym} 1200.0 2780.0 0 0 {name=l_1200.0_2780.0 lab=VDD}
C {lab_pin.sym} 1240.0 2780.0 2 0 {name=l_1240.0_2780.0 lab=VDD}
C {lab_pin.sym} 1160.0 2900.0 0 0 {name=l_1160.0_2900.0 lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 1600 2820 0 0 {name=xr15 }
C {lab_pin.sym} 1500.0 2820.0 0 0 {name=l_1500.0_2820.0 lab=VSS}
C {lab_pin.sym} 1560.0 2780.0 0 0 {name=l_1560.0_2780.0 lab=RBL}
C {lab_pin.sym} 1600.0 2780.0 0 0 {name=l_1600.0_2780.0 lab=VDD}
C {lab_pin.sym} 1640.0 2780.0 2 0 {name=l_1640.0_2780.0 lab=VDD}
C {lab_pin.sym} 1560.0 2900.0 0 0 {name=l_1560.0_2900.0 lab=VSS}
