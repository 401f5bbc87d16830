v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER} -80 -420 0 0 0.3 0.3 {}
T {PHASE 1} -80 -120 0 0 0.3 0.3 {}
T {PHASE 2} -80 580 0 0 0.3 0.3 {}
T {cross-coupled NOR pair, non-overlap set by the feedback delay} 240 -80 0 0 0.2 0.2 {}
T {feedback is taken from the late phase after its driver, so the gap covers the driver delay} 1040 330 0 0 0.2 0.2 {}
T {holds the late phase up after the early phase falls (0.3 ns at ff_hot)} 440 250 0 0 0.2 0.2 {}
T {x8 drivers for 150 fF of switch gates and wiring per phase} 840 -80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -310 0 0 {name=p4 lab=P1}
C {opin.sym} -300 -280 0 0 {name=p5 lab=P1B}
C {opin.sym} -300 -250 0 0 {name=p6 lab=P1E}
C {opin.sym} -300 -220 0 0 {name=p7 lab=P1EB}
C {opin.sym} -300 -190 0 0 {name=p8 lab=P2}
C {opin.sym} -300 -160 0 0 {name=p9 lab=P2B}
C {opin.sym} -300 -130 0 0 {name=p10 lab=P2E}
C {opin.sym} -300 -100 0 0 {name=p11 lab=P2EB}
C {opin.sym} -300 -70 0 0 {name=p12 lab=BCLK}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -300 0 0 {name=xin1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 -300 0 1 {name=l2 lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -300 0 0 {name=xin2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -300 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 240 -300 0 1 {name=l4 lab=clkd}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 0 0 0 {name=xnor1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 240 20 0 0 {name=l6 lab=p2_fb}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=ph1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 0 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=ph1}
C {lab_pin.sym} 540 0 0 1 {name=l9 lab=ph1e_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 0 0 0 {name=xp1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=ph1e_n}
C {lab_pin.sym} 940 0 0 1 {name=l11 lab=P1E}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 100 0 0 {name=xp1eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=ph1e_n}
C {lab_pin.sym} 940 100 0 1 {name=l13 lab=P1EB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 200 0 0 {name=xbclk VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 200 0 0 {name=l14 lab=ph1e_n}
C {lab_pin.sym} 940 200 0 1 {name=l15 lab=BCLK}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 300 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 300 0 0 {name=l16 lab=ph1}
C {lab_pin.sym} 540 300 0 1 {name=l17 lab=ph1_hold}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 500 420 0 0 {name=xor1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 400 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 440 440 0 0 {name=l19 lab=ph1_hold}
C {lab_pin.sym} 560 420 0 1 {name=l20 lab=ph1_late}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 420 0 0 {name=xl1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 420 0 0 {name=l21 lab=ph1_late}
C {lab_pin.sym} 740 420 0 1 {name=l22 lab=ph1_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 420 0 0 {name=xp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 420 0 0 {name=l23 lab=ph1_n}
C {lab_pin.sym} 940 420 0 1 {name=l24 lab=P1}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 520 0 0 {name=xp1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 520 0 0 {name=l25 lab=ph1_n}
C {lab_pin.sym} 940 520 0 1 {name=l26 lab=P1B}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1100 420 0 0 {name=xf1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 420 0 0 {name=l27 lab=P1}
C {lab_pin.sym} 1140 420 0 1 {name=l28 lab=p1_fb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 700 0 0 {name=xnor2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 680 0 0 {name=l29 lab=clkd}
C {lab_pin.sym} 240 720 0 0 {name=l30 lab=p1_fb}
C {lab_pin.sym} 360 700 0 1 {name=l31 lab=ph2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 700 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 700 0 0 {name=l32 lab=ph2}
C {lab_pin.sym} 540 700 0 1 {name=l33 lab=ph2e_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 700 0 0 {name=xp2e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 700 0 0 {name=l34 lab=ph2e_n}
C {lab_pin.sym} 940 700 0 1 {name=l35 lab=P2E}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 800 0 0 {name=xp2eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 800 0 0 {name=l36 lab=ph2e_n}
C {lab_pin.sym} 940 800 0 1 {name=l37 lab=P2EB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 900 0 0 {name=xdum VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 900 0 0 {name=l38 lab=ph2e_n}
C {lab_pin.sym} 940 900 0 1 {name=l39 lab=ph2_spare}
T {matches the BCLK driver's load on phase 1} 840 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 1000 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 1000 0 0 {name=l40 lab=ph2}
C {lab_pin.sym} 540 1000 0 1 {name=l41 lab=ph2_hold}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 500 1120 0 0 {name=xor2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 1100 0 0 {name=l42 lab=ph2}
C {lab_pin.sym} 440 1140 0 0 {name=l43 lab=ph2_hold}
C {lab_pin.sym} 560 1120 0 1 {name=l44 lab=ph2_late}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 1120 0 0 {name=xl2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 1120 0 0 {name=l45 lab=ph2_late}
C {lab_pin.sym} 740 1120 0 1 {name=l46 lab=ph2_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 1120 0 0 {name=xp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 1120 0 0 {name=l47 lab=ph2_n}
C {lab_pin.sym} 940 1120 0 1 {name=l48 lab=P2}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 1220 0 0 {name=xp2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 1220 0 0 {name=l49 lab=ph2_n}
C {lab_pin.sym} 940 1220 0 1 {name=l50 lab=P2B}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1100 1120 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 1120 0 0 {name=l51 lab=P2}
C {lab_pin.sym} 1140 1120 0 1 {name=l52 lab=p2_fb}
