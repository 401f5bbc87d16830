* Stage-2 flip-around MDAC, stage 1 at half scale

.subckt sacora_mdac2 VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P2 P2B P2E SP SPB SZ SZB SN SNB VBP VBN0 VA0 VBP0 FBP FBN VCMFBC VCMFBA VBNC VBNA

* OPAMP AND COMMON-MODE LOOPS
* Each loop leaves the cell on a pair of pins that the stage joins, so that a bench can break it: the
* outputs against the feedback switches (FBP, FBN), and each CMFB output against the opamp gates that it
* drives (VCMFBC against VCMFBA, VBNC against VBNA).
xota VDD VSS SUMN SUMP OUTP OUTN AP AN VBNA VBP VCMFBA sacora_ota2
xcmfb VDD VSS OUTP OUTN AP AN VBNC VCMFBC VCM VA0 VBN0 VBP0 P1 P1B P2 P2B sacora_cmfb2

* SAMPLING DRIVERS
xinbuf SWINN P2 VDD VSS sg13g2_inv_2
xinp SWIN SWINN VDD VSS sg13g2_inv_4
xinn SWINB SWIN VDD VSS sg13g2_inv_4

* CAPACITORS
* Two 125 fF units per capacitor.
xcsp1 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcsp2 SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcfp1 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcfp2 SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcsn1 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcsn2 SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcfn1 SUMN BFN cap_cmim w=9.08u l=9.08u m=1
xcfn2 SUMN BFN cap_cmim w=9.08u l=9.08u m=1

* TOP-PLATE SWITCHES
xmtp SUMP P2E VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmtn SUMN P2E VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* INPUT SWITCHES
xmisp BSP SWIN VINP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpisp BSP SWINB VINP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmifp BFP SWIN VINP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpifp BFP SWINB VINP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmisn BSN SWIN VINN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpisn BSN SWINB VINN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmifn BFN SWIN VINN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpifn BFN SWINB VINN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1

* FEEDBACK SWITCHES
xmfbp BFP P1 FBP VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpfbp BFP P1B FBP VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmfbn BFN P1 FBN VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpfbn BFN P1B FBN VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1

* DAC SWITCHES
xmdpp BSP SP REFP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpdpp BSP SPB REFP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmdzp BSP SZ VCM VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdzp BSP SZB VCM VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdnp BSP SN REFN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpdnp BSP SNB REFN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmdpn BSN SP REFN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpdpn BSN SPB REFN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xmdzn BSN SZ VCM VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdzn BSN SZB VCM VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdnn BSN SN REFP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpdnn BSN SNB REFP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1

* OPAMP RESET
xmrst OUTP P2 OUTN VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xprst OUTP P2B OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=1
xmrsa AP P2 AN VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
.ends sacora_mdac2
