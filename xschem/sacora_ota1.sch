v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND TAIL} -260 -560 0 0 0.3 0.3 {}
T {FIRST-STAGE LOADS} -260 -80 0 0 0.3 0.3 {}
T {SECOND STAGE} 560 -400 0 0 0.3 0.3 {}
T {COMPENSATION} 760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MTAIL l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=p2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=p3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=p4 lab=VDD}
T {1 uA/um, low VDS at ss_cold} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MINP l=0.75u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=p5 lab=TAIL}
C {lab_pin.sym} -220 -200 0 0 {name=p6 lab=INP}
C {lab_pin.sym} -180 -170 0 1 {name=p7 lab=AP}
C {lab_pin.sym} -180 -200 0 1 {name=p8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MINN l=0.75u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p9 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=p10 lab=INN}
C {lab_pin.sym} 220 -170 0 1 {name=p11 lab=AN}
C {lab_pin.sym} 220 -200 0 1 {name=p12 lab=TAIL}
T {W/L of the VCMI replica at L = 0.75 um, so Cgg stays near a third
of Cs + Cf and the feedback factor near 0.37; own well on TAIL} -380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1P l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=p13 lab=AP}
C {lab_pin.sym} -220 0 0 0 {name=p14 lab=VBN}
C {lab_pin.sym} -180 30 0 1 {name=p15 lab=XP}
C {lab_pin.sym} -180 0 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2P l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=p17 lab=XP}
C {lab_pin.sym} -220 200 0 0 {name=p18 lab=VBN}
C {lab_pin.sym} -180 230 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1N l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p21 lab=AN}
C {lab_pin.sym} 180 0 0 0 {name=p22 lab=VBN}
C {lab_pin.sym} 220 30 0 1 {name=p23 lab=XN}
C {lab_pin.sym} 220 0 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2N l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p25 lab=XN}
C {lab_pin.sym} 180 200 0 0 {name=p26 lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=p28 lab=VSS}
T {M1 wide, in weak inversion, saturated at 0.24 V} 260 -10 0 0 0.2 0.2 {}
T {M2 narrow so XP/XN sit near 0.21 V
and the stack keeps its output resistance
3 um fingers at L = 2 um as in the bias replica,
the area that keeps its mismatch under the offset budget} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4P l=0.5u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=p30 lab=VCMFB}
C {lab_pin.sym} 620 -170 0 1 {name=p31 lab=OUTP}
C {lab_pin.sym} 620 -200 0 1 {name=p32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M4N l=0.5u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p33 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=p34 lab=VCMFB}
C {lab_pin.sym} 1020 -170 0 1 {name=p35 lab=OUTN}
C {lab_pin.sym} 1020 -200 0 1 {name=p36 lab=VDD}
T {2.5 uA/um, 0.35 V VSD at the top of the swing} 660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3P l=1u w=48u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p37 lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=p38 lab=AP}
C {lab_pin.sym} 620 230 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M3N l=1u w=48u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p41 lab=OUTN}
C {lab_pin.sym} 980 200 0 0 {name=p42 lab=AN}
C {lab_pin.sym} 1020 230 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p44 lab=VSS}
T {400 uA each, L = 1 um for gain
2.4 um fingers as in the bias replica} 660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CCP model=cap_cmim w=25.75e-6 l=25.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p45 lab=OUTP}
C {lab_pin.sym} 800 30 0 1 {name=p46 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCN model=cap_cmim w=25.75e-6 l=25.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p47 lab=OUTN}
C {lab_pin.sym} 1200 30 0 1 {name=p48 lab=XN}
T {1.0 pF: 40 to 52 MHz crossover with the real feedback factor,
88 deg or more at every corner} 840 40 0 0 0.2 0.2 {}
C {iopin.sym} -700 -600 0 0 {name=p49 lab=VDD}
C {iopin.sym} -700 -570 0 0 {name=p50 lab=VSS}
C {ipin.sym} -700 -540 0 0 {name=p51 lab=INP}
C {ipin.sym} -700 -510 0 0 {name=p52 lab=INN}
C {opin.sym} -700 -480 0 0 {name=p53 lab=OUTP}
C {opin.sym} -700 -450 0 0 {name=p54 lab=OUTN}
C {opin.sym} -700 -420 0 0 {name=p55 lab=AP}
C {opin.sym} -700 -390 0 0 {name=p56 lab=AN}
C {ipin.sym} -700 -360 0 0 {name=p57 lab=VBN}
C {ipin.sym} -700 -330 0 0 {name=p58 lab=VBP}
C {ipin.sym} -700 -300 0 0 {name=p59 lab=VCMFB}
T {NEUTRALIZATION} -260 -760 0 0 0.3 0.3 {}
T {20 fF, about 80 % of the input pair's gate-drain overlap: the first-stage
swing (vout/22) no longer pulls charge off Cf; kept under 100 % at every corner} 260 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -700 0 0 {name=CNP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -730 0 1 {name=p60 lab=INP}
C {lab_pin.sym} -200 -670 0 1 {name=p61 lab=AN}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=CNN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -730 0 1 {name=p62 lab=INN}
C {lab_pin.sym} 200 -670 0 1 {name=p63 lab=AP}
