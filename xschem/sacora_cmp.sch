v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THRESHOLD NETWORK} -800 -560 0 0 0.3 0.3 {}
T {The top plates open on LATCH itself, before any bottom plate moves, so the sample is taken on fixed gates. The latch fires only after the bottom plates have settled at VSS.} -800 -520 0 0 0.2 0.2 {}
T {Every node is reset while tracking: gates to VDD, bottom plates to their inputs, outa, outb, xp and xn to VDD. VCM and RSTB are not used.} -800 -495 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 900 -560 0 0 0.3 0.3 {}
T {OUTPUT BUFFERS AND SR LATCH} 900 260 0 0 0.3 0.3 {}
T {PHASES} 900 500 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1100 -440 0 0 {name=p3 lab=VIP}
C {ipin.sym} -1100 -410 0 0 {name=p4 lab=VIN}
C {ipin.sym} -1100 -380 0 0 {name=p5 lab=REFH}
C {ipin.sym} -1100 -350 0 0 {name=p6 lab=REFL}
C {ipin.sym} -1100 -320 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1100 -290 0 0 {name=p8 lab=LATCH}
C {ipin.sym} -1100 -260 0 0 {name=p9 lab=RST}
C {ipin.sym} -1100 -230 0 0 {name=p10 lab=RSTB}
C {opin.sym} -1100 -200 0 0 {name=p11 lab=Q}
C {opin.sym} -1100 -170 0 0 {name=p12 lab=QB}

C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MGRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l2 lab=LATCH}
C {lab_pin.sym} -780 -370 0 1 {name=l3 lab=gp}
C {lab_pin.sym} -780 -400 0 1 {name=l4 lab=VDD}
T {top plate, opens first on the LATCH edge} -750 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MGRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l6 lab=LATCH}
C {lab_pin.sym} -380 -370 0 1 {name=l7 lab=gn}
C {lab_pin.sym} -380 -400 0 1 {name=l8 lab=VDD}
T {as MGRP} -350 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -800 -280 0 0 {name=MTPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -310 0 1 {name=l9 lab=VIP}
C {lab_pin.sym} -820 -280 0 0 {name=l10 lab=trk}
C {lab_pin.sym} -780 -250 0 1 {name=l11 lab=bip}
C {lab_pin.sym} -780 -280 0 1 {name=l12 lab=VSS}
T {37 fF settles within the 48 ns track} -750 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=MTPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -190 0 1 {name=l13 lab=VIP}
C {lab_pin.sym} -820 -160 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -780 -130 0 1 {name=l15 lab=bip}
C {lab_pin.sym} -780 -160 0 1 {name=l16 lab=VDD}
T {twice the NMOS for the upper half of the range} -750 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -40 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -70 0 1 {name=l17 lab=bip}
C {lab_pin.sym} -820 -40 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -780 -10 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -780 -40 0 1 {name=l20 lab=VSS}
T {bottom plate to VSS, about 70 ps on C_IN} -750 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -280 0 0 {name=MTNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} -420 -280 0 0 {name=l22 lab=trk}
C {lab_pin.sym} -380 -250 0 1 {name=l23 lab=bin}
C {lab_pin.sym} -380 -280 0 1 {name=l24 lab=VSS}
T {as MTPN} -350 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MTNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -190 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -420 -160 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -380 -130 0 1 {name=l27 lab=bin}
C {lab_pin.sym} -380 -160 0 1 {name=l28 lab=VDD}
T {as MTPP} -350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l29 lab=bin}
C {lab_pin.sym} -420 -40 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -380 -10 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -380 -40 0 1 {name=l32 lab=VSS}
T {as MDP} -350 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MRAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l33 lab=REFH}
C {lab_pin.sym} -820 100 0 0 {name=l34 lab=trk}
C {lab_pin.sym} -780 130 0 1 {name=l35 lab=refa}
C {lab_pin.sym} -780 100 0 1 {name=l36 lab=VSS}
T {REFH and REFL each sit at 0.35 or 0.85 V, so both types are needed} -750 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 220 0 0 {name=MRAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 190 0 1 {name=l37 lab=REFH}
C {lab_pin.sym} -820 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -780 250 0 1 {name=l39 lab=refa}
C {lab_pin.sym} -780 220 0 1 {name=l40 lab=VDD}
T {minimum size, 9 fF in 48 ns} -750 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 340 0 0 {name=MDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 310 0 1 {name=l41 lab=refa}
C {lab_pin.sym} -820 340 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -780 370 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -780 340 0 1 {name=l44 lab=VSS}
T {one unit on a quarter of MDP, so both sides' plates fall with one time constant} -750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MRBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l45 lab=REFL}
C {lab_pin.sym} -420 100 0 0 {name=l46 lab=trk}
C {lab_pin.sym} -380 130 0 1 {name=l47 lab=refb}
C {lab_pin.sym} -380 100 0 1 {name=l48 lab=VSS}
T {as MRAN} -350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 220 0 0 {name=MRBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 190 0 1 {name=l49 lab=REFL}
C {lab_pin.sym} -420 220 0 0 {name=l50 lab=clk}
C {lab_pin.sym} -380 250 0 1 {name=l51 lab=refb}
C {lab_pin.sym} -380 220 0 1 {name=l52 lab=VDD}
T {as MRAP} -350 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 340 0 0 {name=MDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 310 0 1 {name=l53 lab=refb}
C {lab_pin.sym} -420 340 0 0 {name=l54 lab=clk}
C {lab_pin.sym} -380 370 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -380 340 0 1 {name=l56 lab=VSS}
T {as MDA} -350 330 0 0 0.2 0.2 {}

T {2.5 x 2.5 um units of about 9.4 fF: C_IN = 4, C_REF = 1, trip point C_REF / C_IN Vref = Vref / 4. Without a C_X unit the gates see 4 / 5 of the input.} 0 -560 0 0 0.2 0.2 {}
T {C_REF of each side sits on the other side's reference, so a larger VIP pulls gp below gn} 0 -535 0 0 0.2 0.2 {}
T {separate units, because each draws its own mismatch} 0 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=CIP1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -450 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 0 -390 0 0 {name=l58 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 100 -420 0 0 {name=CIP2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -450 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 100 -390 0 0 {name=l60 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=CIP3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -450 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 200 -390 0 0 {name=l62 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=CIP4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l63 lab=gp}
C {lab_pin.sym} 300 -390 0 0 {name=l64 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CRP1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 0 {name=l65 lab=gp}
C {lab_pin.sym} 400 -390 0 0 {name=l66 lab=refb}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CIN1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 0 -220 0 0 {name=l72 lab=bin}
C {sg13g2_pr/cap_cmim.sym} 100 -250 0 0 {name=CIN2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l73 lab=gn}
C {lab_pin.sym} 100 -220 0 0 {name=l74 lab=bin}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=CIN3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 200 -220 0 0 {name=l76 lab=bin}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=CIN4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l77 lab=gn}
C {lab_pin.sym} 300 -220 0 0 {name=l78 lab=bin}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=CRN1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 0 {name=l79 lab=gn}
C {lab_pin.sym} 400 -220 0 0 {name=l80 lab=refa}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 1080 -100 0 0 {name=l86 lab=fire}
C {lab_pin.sym} 1120 -70 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l88 lab=VSS}
T {decision within 2 ns of LATCH at ss_cold} 1150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -220 0 0 {name=MIP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l89 lab=xp}
C {lab_pin.sym} 880 -220 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 920 -190 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 920 -220 0 1 {name=l92 lab=VSS}
T {4 um2 for matching; more area loads the gates and gains less than it loses} 950 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MIN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 1280 -220 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 1320 -190 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 1320 -220 0 1 {name=l96 lab=VSS}
T {as MIP} 1350 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -340 0 0 {name=MCNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l97 lab=outa}
C {lab_pin.sym} 880 -340 0 0 {name=l98 lab=outb}
C {lab_pin.sym} 920 -310 0 1 {name=l99 lab=xp}
C {lab_pin.sym} 920 -340 0 1 {name=l100 lab=VSS}
T {L = 0.3 um, because at 0.13 um its 2 nm of length mismatch cost as much as its threshold mismatch} 950 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=MCNN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l101 lab=outb}
C {lab_pin.sym} 1280 -340 0 0 {name=l102 lab=outa}
C {lab_pin.sym} 1320 -310 0 1 {name=l103 lab=xn}
C {lab_pin.sym} 1320 -340 0 1 {name=l104 lab=VSS}
T {as MCNP} 1350 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MCPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 880 -460 0 0 {name=l106 lab=outb}
C {lab_pin.sym} 920 -430 0 1 {name=l107 lab=outa}
C {lab_pin.sym} 920 -460 0 1 {name=l108 lab=VDD}
T {holds the decision through the amplify phase, L = 0.3 um against length mismatch} 950 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 0 0 {name=MCPN l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1280 -460 0 0 {name=l110 lab=outa}
C {lab_pin.sym} 1320 -430 0 1 {name=l111 lab=outb}
C {lab_pin.sym} 1320 -460 0 1 {name=l112 lab=VDD}
T {as MCPP} 1350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 880 40 0 0 {name=l114 lab=fire}
C {lab_pin.sym} 920 70 0 1 {name=l115 lab=outa}
C {lab_pin.sym} 920 40 0 1 {name=l116 lab=VDD}
T {precharge, minimum size} 950 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1280 40 0 0 {name=l118 lab=fire}
C {lab_pin.sym} 1320 70 0 1 {name=l119 lab=outb}
C {lab_pin.sym} 1320 40 0 1 {name=l120 lab=VDD}
T {as MRP} 1350 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 880 160 0 0 {name=l133 lab=fire}
C {lab_pin.sym} 920 190 0 1 {name=l134 lab=xp}
C {lab_pin.sym} 920 160 0 1 {name=l135 lab=VDD}
T {xp to VDD, so no level of the last decision is left} 950 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1280 160 0 0 {name=l137 lab=fire}
C {lab_pin.sym} 1320 190 0 1 {name=l138 lab=xn}
C {lab_pin.sym} 1320 160 0 1 {name=l139 lab=VDD}
T {as MXP} 1350 150 0 0 0.2 0.2 {}

T {The inverters load outa and outb equally whatever the latch holds. The SR latch on them directly made each decision lean towards the last one.} 900 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 340 0 0 {name=xbufa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 340 0 0 {name=l121 lab=outa}
C {lab_pin.sym} 1040 340 0 1 {name=l140 lab=sa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 400 0 0 {name=xbufb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l141 lab=outb}
C {lab_pin.sym} 1040 400 0 1 {name=l142 lab=sb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1250 340 0 0 {name=xsrq VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1190 320 0 0 {name=l122 lab=sa}
C {lab_pin.sym} 1190 360 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 1310 340 0 1 {name=l124 lab=Q}
T {sb rises when VIP - VIN is above the threshold} 1350 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1250 440 0 0 {name=xsrqb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1190 420 0 0 {name=l125 lab=sb}
C {lab_pin.sym} 1190 460 0 0 {name=l126 lab=Q}
C {lab_pin.sym} 1310 440 0 1 {name=l145 lab=QB}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 580 0 0 {name=xtrack VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 560 0 0 {name=l127 lab=RST}
C {lab_pin.sym} 940 600 0 0 {name=l128 lab=LATCH}
C {lab_pin.sym} 1060 580 0 1 {name=l129 lab=trk}
T {tracks only while RST and LATCH are both low} 1100 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 680 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 680 0 0 {name=l130 lab=trk}
C {lab_pin.sym} 1040 680 0 1 {name=l131 lab=clk}
T {clk pulls the bottom plates to VSS two gate delays after LATCH} 1100 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=MFN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l143 lab=fireb}
C {lab_pin.sym} 980 780 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 1020 810 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1020 780 0 1 {name=l147 lab=VSS}
T {weak pull-down, about 0.2 ns to fire at tt and ss_cold} 1050 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=MFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 980 880 0 0 {name=l149 lab=clk}
C {lab_pin.sym} 1020 910 0 1 {name=l150 lab=fireb}
C {lab_pin.sym} 1020 880 0 1 {name=l151 lab=VDD}
T {ends the evaluation at once} 1050 870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 980 0 0 {name=xfire VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 980 0 0 {name=l152 lab=fireb}
C {lab_pin.sym} 1040 980 0 1 {name=l153 lab=fire}
T {fire waits for the gates to settle, because a latch fired on moving gates took a differential kick from the unequal plate time constants} 1100 970 0 0 0.2 0.2 {}
