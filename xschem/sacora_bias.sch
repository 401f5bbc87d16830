v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT MIRROR} -40 -160 0 0 0.3 0.3 {}
T {TAIL REPLICA} 560 -160 0 0 0.3 0.3 {}
T {SECOND-STAGE REPLICA} 860 -160 0 0 0.3 0.3 {}
T {REPLICAS FROM VBP} 1160 -560 0 0 0.3 0.3 {}
T {VCMI} 2060 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=RCAS w=0.5e-6 l=23.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 1 {name=p1 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=p2 lab=NG}
T {12 k, sets 0.25 V across the bottom devices} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p3 lab=NG}
C {lab_pin.sym} -20 100 0 0 {name=p4 lab=IBIAS}
C {lab_pin.sym} 20 130 0 1 {name=p5 lab=NS0}
C {lab_pin.sym} 20 100 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p7 lab=NS0}
C {lab_pin.sym} -20 300 0 0 {name=p8 lab=NG}
C {lab_pin.sym} 20 330 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p10 lab=VSS}
T {20 uA, L = 1 um for matching} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p11 lab=VBP}
C {lab_pin.sym} 580 100 0 0 {name=p12 lab=IBIAS}
C {lab_pin.sym} 620 130 0 1 {name=p13 lab=NS1}
C {lab_pin.sym} 620 100 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p15 lab=NS1}
C {lab_pin.sym} 580 300 0 0 {name=p16 lab=NG}
C {lab_pin.sym} 620 330 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN3R l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=p19 lab=VBP0}
C {lab_pin.sym} 880 100 0 0 {name=p20 lab=VA0}
C {lab_pin.sym} 920 130 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=p22 lab=VSS}
T {M3 copy on VA0 feeds the M4 copy,
so VBP0 carries the second-stage current density} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPT l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=p28 lab=VBP}
C {lab_pin.sym} 620 -170 0 1 {name=p29 lab=VBP}
C {lab_pin.sym} 620 -200 0 1 {name=p30 lab=VDD}
T {tail replica, 1 uA/um} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPR l=0.5u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=p32 lab=VBP0}
C {lab_pin.sym} 920 -170 0 1 {name=p33 lab=VBP0}
C {lab_pin.sym} 920 -200 0 1 {name=p34 lab=VDD}
T {M4 replica, 10 % wide, which centres
both output common modes over the corners} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPA l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=p36 lab=VBP}
C {lab_pin.sym} 1220 -370 0 1 {name=p37 lab=VA0}
C {lab_pin.sym} 1220 -400 0 1 {name=p38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNA l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p39 lab=VA0}
C {lab_pin.sym} 1180 -200 0 0 {name=p40 lab=VA0}
C {lab_pin.sym} 1220 -170 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=p42 lab=VSS}
T {M3 replica, 8.3 uA/um} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPB l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=p43 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=p44 lab=VBP}
C {lab_pin.sym} 1620 -370 0 1 {name=p45 lab=VBN0}
C {lab_pin.sym} 1620 -400 0 1 {name=p46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MNR1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=p47 lab=VBN0}
C {lab_pin.sym} 1580 -200 0 0 {name=p48 lab=VBN0}
C {lab_pin.sym} 1620 -170 0 1 {name=p49 lab=XR}
C {lab_pin.sym} 1620 -200 0 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNR2 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p51 lab=XR}
C {lab_pin.sym} 1580 0 0 0 {name=p52 lab=VBN0}
C {lab_pin.sym} 1620 30 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=p54 lab=VSS}
T {M1/M2 stack replica at 20 uA,
one finger of the opamps' M2} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -460 0 0 {name=RTOP w=0.5e-6 l=23.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -490 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 2120 -430 0 1 {name=p56 lab=TR}
T {12.5 k, 0.25 V across the tail} 2160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPI l=1.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=p57 lab=TR}
C {lab_pin.sym} 2080 -300 0 0 {name=p58 lab=VCMI}
C {lab_pin.sym} 2120 -270 0 1 {name=p59 lab=VCMI}
C {lab_pin.sym} 2120 -300 0 1 {name=p60 lab=TR}
T {input pair replica, 0.67 uA/um} 2160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MNSK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=p79 lab=VCMI}
C {lab_pin.sym} 2080 -100 0 0 {name=p80 lab=NG}
C {lab_pin.sym} 2120 -70 0 1 {name=p81 lab=VSS}
C {lab_pin.sym} 2120 -100 0 1 {name=p82 lab=VSS}
T {no cascode, VCMI is 0.31 V at ss_cold} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CDCMI model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 1 {name=p61 lab=VCMI}
C {lab_pin.sym} 2400 -170 0 1 {name=p62 lab=VSS}
T {4 pF absorbs the top-plate charge of both stages} 2440 -150 0 0 0.2 0.2 {}
T {DECOUPLING} 1160 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CDBP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=p63 lab=VDD}
C {lab_pin.sym} 1200 330 0 1 {name=p64 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CDBP0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=p65 lab=VDD}
C {lab_pin.sym} 1400 330 0 1 {name=p66 lab=VBP0}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CDA0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=p67 lab=VA0}
C {lab_pin.sym} 1600 330 0 1 {name=p68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CDBN0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=p69 lab=VBN0}
C {lab_pin.sym} 1800 330 0 1 {name=p70 lab=VSS}
T {0.5 pF each, holds the references against the refresh charge} 1840 340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -600 0 0 {name=p71 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p72 lab=VSS}
C {ipin.sym} -300 -540 0 0 {name=p73 lab=IBIAS}
C {opin.sym} -300 -510 0 0 {name=p74 lab=VBP}
C {opin.sym} -300 -480 0 0 {name=p75 lab=VBN0}
C {opin.sym} -300 -450 0 0 {name=p76 lab=VA0}
C {opin.sym} -300 -420 0 0 {name=p77 lab=VBP0}
C {opin.sym} -300 -390 0 0 {name=p78 lab=VCMI}
