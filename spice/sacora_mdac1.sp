* Stage-1 flip-around MDAC

.subckt sacora_mdac1 VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P1E P2 P2B SP SPB SZ SZB SN SNB CALHOLD
+ VBP VBN0 VA0 VBP0 FBP FBN VCMFBC VCMFBA VBNC VBNA

* OPAMP AND COMMON-MODE LOOPS
* Each loop leaves the cell on a pair of pins that the stage joins, so that a bench can break it: the
* outputs against the feedback switches (FBP, FBN), and each CMFB output against the opamp gates that it
* drives (VCMFBC against VCMFBA, VBNC against VBNA).
* SUMP faces the p-side capacitors, whose feedback comes from OUTP, so it drives the inverting input.
xota VDD VSS SUMN SUMP OUTP OUTN AP AN VBNA VBP VCMFBA sacora_ota1
xcmfb VDD VSS OUTP OUTN AP AN VBNC VCMFBC VCM VA0 VBN0 VBP0 P1 P1B P2 P2B sacora_cmfb1

* SAMPLING DRIVERS
* The bottom-plate input switches are gated through two cell delays, so they open well after P1E.
xcalb CALHOLDB CALHOLD VDD VSS sg13g2_inv_1
xinand SWINN P1 CALHOLDB VDD VSS sg13g2_nand2_2
xinbuf SWIN SWINN VDD VSS sg13g2_inv_8
xininv SWINB SWIN VDD VSS sg13g2_inv_8
xhnand SWHOLDN P1 CALHOLD VDD VSS sg13g2_nand2_1
xhbuf SWHOLD SWHOLDN VDD VSS sg13g2_inv_2
xhinv SWHOLDB SWHOLD VDD VSS sg13g2_inv_2

* CAPACITORS
* Four 125 fF units per capacitor, drawn apart so that each has its own mismatch draw.
* The top plate (first terminal) faces the summing node.
xcsp1 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcsp2 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcsp3 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcsp4 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcfp1 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcfp2 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcfp3 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcfp4 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcsn1 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcsn2 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcsn3 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcsn4 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcfn1 SUMN BFN cap_cmim w=9.08u l=9.08u m=1
xcfn2 SUMN BFN cap_cmim w=9.08u l=9.08u m=1
xcfn3 SUMN BFN cap_cmim w=9.08u l=9.08u m=1
xcfn4 SUMN BFN cap_cmim w=9.08u l=9.08u m=1

* TOP-PLATE SWITCHES
* NMOS alone at L = 0.13 um: VCMI sits near 0.3 V, so VGS is 0.85 V at every corner.
xmtp SUMP P1E VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xmtn SUMN P1E VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1

* INPUT SWITCHES
* The PMOS wells sit on VCM rather than VDD, which takes the body effect off the PMOS near mid-rail and
* halves the tracking delay's spread at ss_cold. The source junction is forward biased by at most 0.25 V
* at full scale. L = 0.2 um for the PMOS keeps its channel transit time short at low overdrive; the NMOS
* stays at 0.3 um, where its halo gives the lowest threshold.
xmisp BSP SWIN VINP VSS sg13_lv_nmos w=26u l=0.3u ng=5 m=1
xpisp BSP SWINB VINP VCM sg13_lv_pmos w=78u l=0.2u ng=15 m=1
xmifp BFP SWIN VINP VSS sg13_lv_nmos w=26u l=0.3u ng=5 m=1
xpifp BFP SWINB VINP VCM sg13_lv_pmos w=78u l=0.2u ng=15 m=1
xmisn BSN SWIN VINN VSS sg13_lv_nmos w=26u l=0.3u ng=5 m=1
xpisn BSN SWINB VINN VCM sg13_lv_pmos w=78u l=0.2u ng=15 m=1
xmifn BFN SWIN VINN VSS sg13_lv_nmos w=26u l=0.3u ng=5 m=1
xpifn BFN SWINB VINN VCM sg13_lv_pmos w=78u l=0.2u ng=15 m=1

* CALIBRATION HOLD SWITCHES
* As wide as the DAC's VCM pair. The off input switches couple about 12 fF from each input pin into each
* bottom plate, and the held level moves by that current times this pair's resistance when stage 1 samples.
xmhsp BSP SWHOLD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xphsp BSP SWHOLDB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmhfp BFP SWHOLD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xphfp BFP SWHOLDB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmhsn BSN SWHOLD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xphsn BSN SWHOLDB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmhfn BFN SWHOLD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xphfn BFN SWHOLDB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1

* FEEDBACK SWITCHES
* Inside the loop: 20/40 um keeps the R*Cf pole above ten times the crossover at ss_cold.
xmfbp BFP P2 FBP VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpfbp BFP P2B FBP VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmfbn BFN P2 FBN VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpfbn BFN P2B FBN VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1

* DAC SWITCHES
* The mid-rail VCM pair is twice the width of the reference pairs, since both of its devices are weak there.
xmdpp BSP SP REFP VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdpp BSP SPB REFP VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdzp BSP SZ VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpdzp BSP SZB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmdnp BSP SN REFN VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdnp BSP SNB REFN VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdpn BSN SP REFN VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdpn BSN SPB REFN VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdzn BSN SZ VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpdzn BSN SZB VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmdnn BSN SN REFP VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdnn BSN SNB REFP VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1

* OPAMP RESET
* Shorts the outputs and the first-stage outputs while the stage samples, so every amplify phase starts
* from zero. Shorting the outputs alone leaves the second stage driven by the charge held on AP/AN, and the
* next residue then remembers the last one. AP/AN sit near 0.45 V, so an NMOS alone shorts them.
xmrst OUTP P1 OUTN VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
xprst OUTP P1B OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4 m=1
xmrsa AP P1 AN VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
.ends sacora_mdac1
