v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE 1} -80 -120 0 0 0.3 0.3 {}
T {PHASE 2} -80 580 0 0 0.3 0.3 {}
T {the NOR pair is held apart by the phase feedback, two delay gates and the drivers in each half loop} 240 -80 0 0 0.2 0.2 {}
T {feedback on input A, the upper PMOS, so the phase rises late} 240 -50 0 0 0.2 0.2 {}
T {early phase rises with the late one and falls with the NOR output} 440 130 0 0 0.2 0.2 {}
T {nand2_2 to drive the inv_8 and inv_4 inputs} 440 160 0 0 0.2 0.2 {}
T {nor2_1, the weakest NOR, for a slow rising edge} 240 50 0 0 0.2 0.2 {}
T {the inv_16 input loads the delay gate, which lengthens the gap} 700 330 0 0 0.2 0.2 {}
T {inv_8 drivers for 150 fF of switch gates and wiring per output} 840 -80 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -300 0 0 {name=xclkb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 140 -300 0 1 {name=l2 lab=clkb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 0 0 0 {name=xnor1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l3 lab=P2}
C {lab_pin.sym} 240 20 0 0 {name=l4 lab=clkb}
C {lab_pin.sym} 360 0 0 1 {name=l5 lab=ph1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 300 0 0 {name=xd1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 300 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 540 300 0 1 {name=l7 lab=ph1_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 300 0 0 {name=xd1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 300 0 0 {name=l8 lab=ph1_d1}
C {lab_pin.sym} 740 300 0 1 {name=l9 lab=ph1_late}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 0 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -20 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 440 20 0 0 {name=l11 lab=ph1_late}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=ph1e_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 0 0 0 {name=xp1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l13 lab=ph1e_n}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=P1E}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 0 0 0 {name=xp1eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=P1E}
C {lab_pin.sym} 1140 0 0 1 {name=l16 lab=P1EB}
T {taken from P1E, so the stage-1 comparators latch after the top-plate switch opens} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 150 0 0 {name=xbclk VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 150 0 0 {name=l17 lab=ph1e_n}
C {lab_pin.sym} 940 150 0 1 {name=l18 lab=BCLK}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 420 0 0 {name=xp1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 420 0 0 {name=l19 lab=ph1_late}
C {lab_pin.sym} 940 420 0 1 {name=l20 lab=P1B}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 420 0 0 {name=xp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 420 0 0 {name=l21 lab=P1B}
C {lab_pin.sym} 1140 420 0 1 {name=l22 lab=P1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 700 0 0 {name=xnor2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 680 0 0 {name=l23 lab=P1}
C {lab_pin.sym} 240 720 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 360 700 0 1 {name=l25 lab=ph2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 1000 0 0 {name=xd2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 1000 0 0 {name=l26 lab=ph2}
C {lab_pin.sym} 540 1000 0 1 {name=l27 lab=ph2_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 1000 0 0 {name=xd2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 1000 0 0 {name=l28 lab=ph2_d1}
C {lab_pin.sym} 740 1000 0 1 {name=l29 lab=ph2_late}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 700 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 680 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 440 720 0 0 {name=l31 lab=ph2_late}
C {lab_pin.sym} 560 700 0 1 {name=l32 lab=ph2e_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 700 0 0 {name=xp2e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 700 0 0 {name=l33 lab=ph2e_n}
C {lab_pin.sym} 940 700 0 1 {name=l34 lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 700 0 0 {name=xp2eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 700 0 0 {name=l35 lab=P2E}
C {lab_pin.sym} 1140 700 0 1 {name=l36 lab=P2EB}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 1120 0 0 {name=xp2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 1120 0 0 {name=l37 lab=ph2_late}
C {lab_pin.sym} 940 1120 0 1 {name=l38 lab=P2B}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 1120 0 0 {name=xp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 1120 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 1140 1120 0 1 {name=l40 lab=P2}
