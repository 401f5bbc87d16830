v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FORCE MULTIPLEXER} -80 -140 0 0 0.3 0.3 {}
T {SELECT DECODE AND DRIVERS} 380 -140 0 0 0.3 0.3 {}
T {low while AMP is high and D1 is low, so it enables the 0 and -1 selects; a forced 10 selects +1} 380 330 0 0 0.2 0.2 {}
T {nand2_2 and nor2_2 drive the DAC gates directly, inv_4 for the complements} 380 -110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=QH}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=QL}
C {ipin.sym} -300 20 0 0 {name=p5 lab=FEN}
C {ipin.sym} -300 50 0 0 {name=p6 lab=FD1}
C {ipin.sym} -300 80 0 0 {name=p7 lab=FD0}
C {ipin.sym} -300 110 0 0 {name=p8 lab=AMP}
C {opin.sym} -300 140 0 0 {name=p9 lab=D1}
C {opin.sym} -300 170 0 0 {name=p10 lab=D0}
C {opin.sym} -300 200 0 0 {name=p11 lab=SP}
C {opin.sym} -300 230 0 0 {name=p12 lab=SPB}
C {opin.sym} -300 260 0 0 {name=p13 lab=SZ}
C {opin.sym} -300 290 0 0 {name=p14 lab=SZB}
C {opin.sym} -300 320 0 0 {name=p15 lab=SN}
C {opin.sym} -300 350 0 0 {name=p16 lab=SNB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=xfen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -100 0 0 {name=l1 lab=FEN}
C {lab_pin.sym} 40 -100 0 1 {name=l2 lab=fen_n}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 40 0 0 {name=xmux1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=FEN}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=FD1}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=fen_n}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=QH}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=d1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 40 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 40 0 0 {name=l8 lab=d1_n}
C {lab_pin.sym} 240 40 0 1 {name=l9 lab=D1}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 240 0 0 {name=xmux0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 180 0 0 {name=l10 lab=FEN}
C {lab_pin.sym} -80 220 0 0 {name=l11 lab=FD0}
C {lab_pin.sym} -80 260 0 0 {name=l12 lab=fen_n}
C {lab_pin.sym} -80 300 0 0 {name=l13 lab=QL}
C {lab_pin.sym} 80 240 0 1 {name=l14 lab=d0_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 240 0 0 {name=xd0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 240 0 0 {name=l15 lab=d0_n}
C {lab_pin.sym} 240 240 0 1 {name=l16 lab=D0}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 0 0 0 {name=xspb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -20 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 440 20 0 0 {name=l18 lab=AMP}
C {lab_pin.sym} 560 0 0 1 {name=l19 lab=SPB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 0 0 0 {name=xsp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=SPB}
C {lab_pin.sym} 740 0 0 1 {name=l21 lab=SP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 300 0 0 {name=xlow VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 280 0 0 {name=l22 lab=AMP}
C {lab_pin.sym} 440 320 0 0 {name=l23 lab=d1_n}
C {lab_pin.sym} 560 300 0 1 {name=l24 lab=low_n}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 500 120 0 0 {name=xsz VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 100 0 0 {name=l25 lab=d0_n}
C {lab_pin.sym} 440 140 0 0 {name=l26 lab=low_n}
C {lab_pin.sym} 560 120 0 1 {name=l27 lab=SZ}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 120 0 0 {name=xszb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 120 0 0 {name=l28 lab=SZ}
C {lab_pin.sym} 740 120 0 1 {name=l29 lab=SZB}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 500 200 0 0 {name=xsn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 180 0 0 {name=l30 lab=D0}
C {lab_pin.sym} 440 220 0 0 {name=l31 lab=low_n}
C {lab_pin.sym} 560 200 0 1 {name=l32 lab=SN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 200 0 0 {name=xsnb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 200 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 740 200 0 1 {name=l34 lab=SNB}
