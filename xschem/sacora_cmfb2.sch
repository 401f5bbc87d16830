v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT LOOP CAPACITORS} -760 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -700 0 0 0 {name=CSOP model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -30 0 1 {name=c1 lab=OUTP}
C {lab_pin.sym} -700 30 0 1 {name=c2 lab=VCMFB}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CSON model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 1 {name=c3 lab=OUTN}
C {lab_pin.sym} -500 30 0 1 {name=c4 lab=VCMFB}
T {sense, 75 fF} -740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 200 0 0 {name=CROP1 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 170 0 1 {name=c5 lab=TOP1}
C {lab_pin.sym} -700 230 0 1 {name=c6 lab=BOP1}
C {sg13g2_pr/cap_cmim.sym} -500 200 0 0 {name=CROP2 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 170 0 1 {name=c7 lab=TOP2}
C {lab_pin.sym} -500 230 0 1 {name=c8 lab=BOP2}
C {sg13g2_pr/cap_cmim.sym} -700 400 0 0 {name=CRON1 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 370 0 1 {name=c9 lab=TON1}
C {lab_pin.sym} -700 430 0 1 {name=c10 lab=BON1}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=CRON2 model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 1 {name=c11 lab=TON2}
C {lab_pin.sym} -500 430 0 1 {name=c12 lab=BON2}
T {refresh, 75 fF, equal to the sense value: the loop regains its charge
within a few cycles of start-up} -740 460 0 0 0.2 0.2 {}
T {FIRST-STAGE LOOP CAPACITORS} -760 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -700 800 0 0 {name=CSAP model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 770 0 1 {name=c13 lab=AP}
C {lab_pin.sym} -700 830 0 1 {name=c14 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} -500 800 0 0 {name=CSAN model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 770 0 1 {name=c15 lab=AN}
C {lab_pin.sym} -500 830 0 1 {name=c16 lab=VBN}
T {sense, 50 fF, kept small on the high-impedance nodes} -740 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 1000 0 0 {name=CRAP1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 970 0 1 {name=c17 lab=TAP1}
C {lab_pin.sym} -700 1030 0 1 {name=c18 lab=BAP1}
C {sg13g2_pr/cap_cmim.sym} -500 1000 0 0 {name=CRAP2 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 970 0 1 {name=c19 lab=TAP2}
C {lab_pin.sym} -500 1030 0 1 {name=c20 lab=BAP2}
C {sg13g2_pr/cap_cmim.sym} -700 1200 0 0 {name=CRAN1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 1170 0 1 {name=c21 lab=TAN1}
C {lab_pin.sym} -700 1230 0 1 {name=c22 lab=BAN1}
C {sg13g2_pr/cap_cmim.sym} -500 1200 0 0 {name=CRAN2 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 1170 0 1 {name=c23 lab=TAN2}
C {lab_pin.sym} -500 1230 0 1 {name=c24 lab=BAN2}
T {refresh, 50 fF, equal to the sense value} -740 1260 0 0 0.2 0.2 {}
T {OUTPUT LOOP SWITCHES} -40 -160 0 0 0.3 0.3 {}
T {0.5/1 um at L = 0.3 um, they only move the refresh charge} 400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNO1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=n1 lab=TOP1}
C {lab_pin.sym} -20 0 0 0 {name=n2 lab=PH1}
C {lab_pin.sym} 20 30 0 1 {name=n3 lab=VCM}
C {lab_pin.sym} 20 0 0 1 {name=n4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=n5 lab=TOP1}
C {lab_pin.sym} 180 0 0 0 {name=n6 lab=PH1B}
C {lab_pin.sym} 220 30 0 1 {name=n7 lab=VCM}
C {lab_pin.sym} 220 0 0 1 {name=n8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNO2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=n9 lab=TOP1}
C {lab_pin.sym} -20 100 0 0 {name=n10 lab=PH2}
C {lab_pin.sym} 20 130 0 1 {name=n11 lab=OUTP}
C {lab_pin.sym} 20 100 0 1 {name=n12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPO2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=n13 lab=TOP1}
C {lab_pin.sym} 180 100 0 0 {name=n14 lab=PH2B}
C {lab_pin.sym} 220 130 0 1 {name=n15 lab=OUTP}
C {lab_pin.sym} 220 100 0 1 {name=n16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNO3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=n17 lab=BOP1}
C {lab_pin.sym} -20 200 0 0 {name=n18 lab=PH1}
C {lab_pin.sym} 20 230 0 1 {name=n19 lab=VBP0}
C {lab_pin.sym} 20 200 0 1 {name=n20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPO3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=n21 lab=BOP1}
C {lab_pin.sym} 180 200 0 0 {name=n22 lab=PH1B}
C {lab_pin.sym} 220 230 0 1 {name=n23 lab=VBP0}
C {lab_pin.sym} 220 200 0 1 {name=n24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNO4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=n25 lab=BOP1}
C {lab_pin.sym} -20 300 0 0 {name=n26 lab=PH2}
C {lab_pin.sym} 20 330 0 1 {name=n27 lab=VCMFB}
C {lab_pin.sym} 20 300 0 1 {name=n28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPO4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=n29 lab=BOP1}
C {lab_pin.sym} 180 300 0 0 {name=n30 lab=PH2B}
C {lab_pin.sym} 220 330 0 1 {name=n31 lab=VCMFB}
C {lab_pin.sym} 220 300 0 1 {name=n32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNO5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=n33 lab=TOP2}
C {lab_pin.sym} -20 400 0 0 {name=n34 lab=PH2}
C {lab_pin.sym} 20 430 0 1 {name=n35 lab=VCM}
C {lab_pin.sym} 20 400 0 1 {name=n36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPO5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=n37 lab=TOP2}
C {lab_pin.sym} 180 400 0 0 {name=n38 lab=PH2B}
C {lab_pin.sym} 220 430 0 1 {name=n39 lab=VCM}
C {lab_pin.sym} 220 400 0 1 {name=n40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNO6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=n41 lab=TOP2}
C {lab_pin.sym} -20 500 0 0 {name=n42 lab=PH1}
C {lab_pin.sym} 20 530 0 1 {name=n43 lab=OUTP}
C {lab_pin.sym} 20 500 0 1 {name=n44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPO6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=n45 lab=TOP2}
C {lab_pin.sym} 180 500 0 0 {name=n46 lab=PH1B}
C {lab_pin.sym} 220 530 0 1 {name=n47 lab=OUTP}
C {lab_pin.sym} 220 500 0 1 {name=n48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNO7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=n49 lab=BOP2}
C {lab_pin.sym} -20 600 0 0 {name=n50 lab=PH2}
C {lab_pin.sym} 20 630 0 1 {name=n51 lab=VBP0}
C {lab_pin.sym} 20 600 0 1 {name=n52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPO7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=n53 lab=BOP2}
C {lab_pin.sym} 180 600 0 0 {name=n54 lab=PH2B}
C {lab_pin.sym} 220 630 0 1 {name=n55 lab=VBP0}
C {lab_pin.sym} 220 600 0 1 {name=n56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNO8 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=n57 lab=BOP2}
C {lab_pin.sym} -20 700 0 0 {name=n58 lab=PH1}
C {lab_pin.sym} 20 730 0 1 {name=n59 lab=VCMFB}
C {lab_pin.sym} 20 700 0 1 {name=n60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPO8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=n61 lab=BOP2}
C {lab_pin.sym} 180 700 0 0 {name=n62 lab=PH1B}
C {lab_pin.sym} 220 730 0 1 {name=n63 lab=VCMFB}
C {lab_pin.sym} 220 700 0 1 {name=n64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNO9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=n65 lab=TON1}
C {lab_pin.sym} -20 800 0 0 {name=n66 lab=PH1}
C {lab_pin.sym} 20 830 0 1 {name=n67 lab=VCM}
C {lab_pin.sym} 20 800 0 1 {name=n68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPO9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=n69 lab=TON1}
C {lab_pin.sym} 180 800 0 0 {name=n70 lab=PH1B}
C {lab_pin.sym} 220 830 0 1 {name=n71 lab=VCM}
C {lab_pin.sym} 220 800 0 1 {name=n72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNO10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=n73 lab=TON1}
C {lab_pin.sym} -20 900 0 0 {name=n74 lab=PH2}
C {lab_pin.sym} 20 930 0 1 {name=n75 lab=OUTN}
C {lab_pin.sym} 20 900 0 1 {name=n76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPO10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=n77 lab=TON1}
C {lab_pin.sym} 180 900 0 0 {name=n78 lab=PH2B}
C {lab_pin.sym} 220 930 0 1 {name=n79 lab=OUTN}
C {lab_pin.sym} 220 900 0 1 {name=n80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNO11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=n81 lab=BON1}
C {lab_pin.sym} -20 1000 0 0 {name=n82 lab=PH1}
C {lab_pin.sym} 20 1030 0 1 {name=n83 lab=VBP0}
C {lab_pin.sym} 20 1000 0 1 {name=n84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPO11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=n85 lab=BON1}
C {lab_pin.sym} 180 1000 0 0 {name=n86 lab=PH1B}
C {lab_pin.sym} 220 1030 0 1 {name=n87 lab=VBP0}
C {lab_pin.sym} 220 1000 0 1 {name=n88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNO12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=n89 lab=BON1}
C {lab_pin.sym} -20 1100 0 0 {name=n90 lab=PH2}
C {lab_pin.sym} 20 1130 0 1 {name=n91 lab=VCMFB}
C {lab_pin.sym} 20 1100 0 1 {name=n92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPO12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=n93 lab=BON1}
C {lab_pin.sym} 180 1100 0 0 {name=n94 lab=PH2B}
C {lab_pin.sym} 220 1130 0 1 {name=n95 lab=VCMFB}
C {lab_pin.sym} 220 1100 0 1 {name=n96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNO13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=n97 lab=TON2}
C {lab_pin.sym} -20 1200 0 0 {name=n98 lab=PH2}
C {lab_pin.sym} 20 1230 0 1 {name=n99 lab=VCM}
C {lab_pin.sym} 20 1200 0 1 {name=n100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPO13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=n101 lab=TON2}
C {lab_pin.sym} 180 1200 0 0 {name=n102 lab=PH2B}
C {lab_pin.sym} 220 1230 0 1 {name=n103 lab=VCM}
C {lab_pin.sym} 220 1200 0 1 {name=n104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNO14 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=n105 lab=TON2}
C {lab_pin.sym} -20 1300 0 0 {name=n106 lab=PH1}
C {lab_pin.sym} 20 1330 0 1 {name=n107 lab=OUTN}
C {lab_pin.sym} 20 1300 0 1 {name=n108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPO14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=n109 lab=TON2}
C {lab_pin.sym} 180 1300 0 0 {name=n110 lab=PH1B}
C {lab_pin.sym} 220 1330 0 1 {name=n111 lab=OUTN}
C {lab_pin.sym} 220 1300 0 1 {name=n112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNO15 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=n113 lab=BON2}
C {lab_pin.sym} -20 1400 0 0 {name=n114 lab=PH2}
C {lab_pin.sym} 20 1430 0 1 {name=n115 lab=VBP0}
C {lab_pin.sym} 20 1400 0 1 {name=n116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPO15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=n117 lab=BON2}
C {lab_pin.sym} 180 1400 0 0 {name=n118 lab=PH2B}
C {lab_pin.sym} 220 1430 0 1 {name=n119 lab=VBP0}
C {lab_pin.sym} 220 1400 0 1 {name=n120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNO16 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=n121 lab=BON2}
C {lab_pin.sym} -20 1500 0 0 {name=n122 lab=PH1}
C {lab_pin.sym} 20 1530 0 1 {name=n123 lab=VCMFB}
C {lab_pin.sym} 20 1500 0 1 {name=n124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPO16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=n125 lab=BON2}
C {lab_pin.sym} 180 1500 0 0 {name=n126 lab=PH1B}
C {lab_pin.sym} 220 1530 0 1 {name=n127 lab=VCMFB}
C {lab_pin.sym} 220 1500 0 1 {name=n128 lab=VDD}
T {FIRST-STAGE LOOP SWITCHES} 760 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=a1 lab=TAP1}
C {lab_pin.sym} 780 0 0 0 {name=a2 lab=PH1}
C {lab_pin.sym} 820 30 0 1 {name=a3 lab=VA0}
C {lab_pin.sym} 820 0 0 1 {name=a4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPA1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=a5 lab=TAP1}
C {lab_pin.sym} 980 0 0 0 {name=a6 lab=PH1B}
C {lab_pin.sym} 1020 30 0 1 {name=a7 lab=VA0}
C {lab_pin.sym} 1020 0 0 1 {name=a8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=a9 lab=TAP1}
C {lab_pin.sym} 780 100 0 0 {name=a10 lab=PH2}
C {lab_pin.sym} 820 130 0 1 {name=a11 lab=AP}
C {lab_pin.sym} 820 100 0 1 {name=a12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPA2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=a13 lab=TAP1}
C {lab_pin.sym} 980 100 0 0 {name=a14 lab=PH2B}
C {lab_pin.sym} 1020 130 0 1 {name=a15 lab=AP}
C {lab_pin.sym} 1020 100 0 1 {name=a16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNA3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=a17 lab=BAP1}
C {lab_pin.sym} 780 200 0 0 {name=a18 lab=PH1}
C {lab_pin.sym} 820 230 0 1 {name=a19 lab=VBN0}
C {lab_pin.sym} 820 200 0 1 {name=a20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPA3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=a21 lab=BAP1}
C {lab_pin.sym} 980 200 0 0 {name=a22 lab=PH1B}
C {lab_pin.sym} 1020 230 0 1 {name=a23 lab=VBN0}
C {lab_pin.sym} 1020 200 0 1 {name=a24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNA4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=a25 lab=BAP1}
C {lab_pin.sym} 780 300 0 0 {name=a26 lab=PH2}
C {lab_pin.sym} 820 330 0 1 {name=a27 lab=VBN}
C {lab_pin.sym} 820 300 0 1 {name=a28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPA4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=a29 lab=BAP1}
C {lab_pin.sym} 980 300 0 0 {name=a30 lab=PH2B}
C {lab_pin.sym} 1020 330 0 1 {name=a31 lab=VBN}
C {lab_pin.sym} 1020 300 0 1 {name=a32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNA5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=a33 lab=TAP2}
C {lab_pin.sym} 780 400 0 0 {name=a34 lab=PH2}
C {lab_pin.sym} 820 430 0 1 {name=a35 lab=VA0}
C {lab_pin.sym} 820 400 0 1 {name=a36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPA5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=a37 lab=TAP2}
C {lab_pin.sym} 980 400 0 0 {name=a38 lab=PH2B}
C {lab_pin.sym} 1020 430 0 1 {name=a39 lab=VA0}
C {lab_pin.sym} 1020 400 0 1 {name=a40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNA6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=a41 lab=TAP2}
C {lab_pin.sym} 780 500 0 0 {name=a42 lab=PH1}
C {lab_pin.sym} 820 530 0 1 {name=a43 lab=AP}
C {lab_pin.sym} 820 500 0 1 {name=a44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPA6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=a45 lab=TAP2}
C {lab_pin.sym} 980 500 0 0 {name=a46 lab=PH1B}
C {lab_pin.sym} 1020 530 0 1 {name=a47 lab=AP}
C {lab_pin.sym} 1020 500 0 1 {name=a48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNA7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=a49 lab=BAP2}
C {lab_pin.sym} 780 600 0 0 {name=a50 lab=PH2}
C {lab_pin.sym} 820 630 0 1 {name=a51 lab=VBN0}
C {lab_pin.sym} 820 600 0 1 {name=a52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPA7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=a53 lab=BAP2}
C {lab_pin.sym} 980 600 0 0 {name=a54 lab=PH2B}
C {lab_pin.sym} 1020 630 0 1 {name=a55 lab=VBN0}
C {lab_pin.sym} 1020 600 0 1 {name=a56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNA8 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=a57 lab=BAP2}
C {lab_pin.sym} 780 700 0 0 {name=a58 lab=PH1}
C {lab_pin.sym} 820 730 0 1 {name=a59 lab=VBN}
C {lab_pin.sym} 820 700 0 1 {name=a60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MPA8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=a61 lab=BAP2}
C {lab_pin.sym} 980 700 0 0 {name=a62 lab=PH1B}
C {lab_pin.sym} 1020 730 0 1 {name=a63 lab=VBN}
C {lab_pin.sym} 1020 700 0 1 {name=a64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNA9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=a65 lab=TAN1}
C {lab_pin.sym} 780 800 0 0 {name=a66 lab=PH1}
C {lab_pin.sym} 820 830 0 1 {name=a67 lab=VA0}
C {lab_pin.sym} 820 800 0 1 {name=a68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPA9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=a69 lab=TAN1}
C {lab_pin.sym} 980 800 0 0 {name=a70 lab=PH1B}
C {lab_pin.sym} 1020 830 0 1 {name=a71 lab=VA0}
C {lab_pin.sym} 1020 800 0 1 {name=a72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNA10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=a73 lab=TAN1}
C {lab_pin.sym} 780 900 0 0 {name=a74 lab=PH2}
C {lab_pin.sym} 820 930 0 1 {name=a75 lab=AN}
C {lab_pin.sym} 820 900 0 1 {name=a76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPA10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=a77 lab=TAN1}
C {lab_pin.sym} 980 900 0 0 {name=a78 lab=PH2B}
C {lab_pin.sym} 1020 930 0 1 {name=a79 lab=AN}
C {lab_pin.sym} 1020 900 0 1 {name=a80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNA11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=a81 lab=BAN1}
C {lab_pin.sym} 780 1000 0 0 {name=a82 lab=PH1}
C {lab_pin.sym} 820 1030 0 1 {name=a83 lab=VBN0}
C {lab_pin.sym} 820 1000 0 1 {name=a84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPA11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=a85 lab=BAN1}
C {lab_pin.sym} 980 1000 0 0 {name=a86 lab=PH1B}
C {lab_pin.sym} 1020 1030 0 1 {name=a87 lab=VBN0}
C {lab_pin.sym} 1020 1000 0 1 {name=a88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNA12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=a89 lab=BAN1}
C {lab_pin.sym} 780 1100 0 0 {name=a90 lab=PH2}
C {lab_pin.sym} 820 1130 0 1 {name=a91 lab=VBN}
C {lab_pin.sym} 820 1100 0 1 {name=a92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPA12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=a93 lab=BAN1}
C {lab_pin.sym} 980 1100 0 0 {name=a94 lab=PH2B}
C {lab_pin.sym} 1020 1130 0 1 {name=a95 lab=VBN}
C {lab_pin.sym} 1020 1100 0 1 {name=a96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNA13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=a97 lab=TAN2}
C {lab_pin.sym} 780 1200 0 0 {name=a98 lab=PH2}
C {lab_pin.sym} 820 1230 0 1 {name=a99 lab=VA0}
C {lab_pin.sym} 820 1200 0 1 {name=a100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPA13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=a101 lab=TAN2}
C {lab_pin.sym} 980 1200 0 0 {name=a102 lab=PH2B}
C {lab_pin.sym} 1020 1230 0 1 {name=a103 lab=VA0}
C {lab_pin.sym} 1020 1200 0 1 {name=a104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNA14 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=a105 lab=TAN2}
C {lab_pin.sym} 780 1300 0 0 {name=a106 lab=PH1}
C {lab_pin.sym} 820 1330 0 1 {name=a107 lab=AN}
C {lab_pin.sym} 820 1300 0 1 {name=a108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPA14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=a109 lab=TAN2}
C {lab_pin.sym} 980 1300 0 0 {name=a110 lab=PH1B}
C {lab_pin.sym} 1020 1330 0 1 {name=a111 lab=AN}
C {lab_pin.sym} 1020 1300 0 1 {name=a112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNA15 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=a113 lab=BAN2}
C {lab_pin.sym} 780 1400 0 0 {name=a114 lab=PH2}
C {lab_pin.sym} 820 1430 0 1 {name=a115 lab=VBN0}
C {lab_pin.sym} 820 1400 0 1 {name=a116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPA15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=a117 lab=BAN2}
C {lab_pin.sym} 980 1400 0 0 {name=a118 lab=PH2B}
C {lab_pin.sym} 1020 1430 0 1 {name=a119 lab=VBN0}
C {lab_pin.sym} 1020 1400 0 1 {name=a120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNA16 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=a121 lab=BAN2}
C {lab_pin.sym} 780 1500 0 0 {name=a122 lab=PH1}
C {lab_pin.sym} 820 1530 0 1 {name=a123 lab=VBN}
C {lab_pin.sym} 820 1500 0 1 {name=a124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MPA16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=a125 lab=BAN2}
C {lab_pin.sym} 980 1500 0 0 {name=a126 lab=PH1B}
C {lab_pin.sym} 1020 1530 0 1 {name=a127 lab=VBN}
C {lab_pin.sym} 1020 1500 0 1 {name=a128 lab=VDD}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -540 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -1000 -510 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1000 -480 0 0 {name=p5 lab=AP}
C {ipin.sym} -1000 -450 0 0 {name=p6 lab=AN}
C {opin.sym} -1000 -420 0 0 {name=p7 lab=VBN}
C {opin.sym} -1000 -390 0 0 {name=p8 lab=VCMFB}
C {ipin.sym} -1000 -360 0 0 {name=p9 lab=VCM}
C {ipin.sym} -1000 -330 0 0 {name=p10 lab=VA0}
C {ipin.sym} -1000 -300 0 0 {name=p11 lab=VBN0}
C {ipin.sym} -1000 -270 0 0 {name=p12 lab=VBP0}
C {ipin.sym} -1000 -240 0 0 {name=p13 lab=PH1}
C {ipin.sym} -1000 -210 0 0 {name=p14 lab=PH1B}
C {ipin.sym} -1000 -180 0 0 {name=p15 lab=PH2}
C {ipin.sym} -1000 -150 0 0 {name=p16 lab=PH2B}
