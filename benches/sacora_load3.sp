* Half-scale stage-3 sampling network, the load of stage 2

* Stage 3 tracks while stage 2 amplifies and opens its top plates when BCLK falls. Its opamp is absent,
* so the top plates hold their charge through the amplify phase, and the bottom plates return to VCM.
.subckt sacora_load3 VDD VSS INP INN REFP REFN VCM BCLK
vcmi3 VCMI3_S VSS 0.3
rcmi3 VCMI3_S VCMI3 100

* CLOCKING
xd1 BD1 BCLK VDD VSS sg13g2_inv_2
xd2 SW BD1 VDD VSS sg13g2_inv_2
xd3 SWB SW VDD VSS sg13g2_inv_2

* CAPACITORS
xcsp SUMP BSP cap_cmim w=9.08u l=9.08u m=1
xcfp SUMP BFP cap_cmim w=9.08u l=9.08u m=1
xcsn SUMN BSN cap_cmim w=9.08u l=9.08u m=1
xcfn SUMN BFN cap_cmim w=9.08u l=9.08u m=1

* SWITCHES
xmtp SUMP BCLK VCMI3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmtn SUMN BCLK VCMI3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmsp BSP SW INP VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpsp BSP SWB INP VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xmfp BFP SW INP VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpfp BFP SWB INP VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xmsn BSN SW INN VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpsn BSN SWB INN VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xmfn BFN SW INN VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpfn BFN SWB INN VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xmrsp BSP SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xmrfp BFP SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xmrsn BSN SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xmrfn BFN SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1

* COMPARATOR INPUTS
* Stage 3's two comparators load the residue with their input capacitors while the stage tracks. Their
* latches and logic carry no load, so they are left out. 88 fF per side stands for both: an AC run of
* sacora_cmp tracking gave 40.6 to 47.9 fF per side over the corners.
xcip VCM BCP cap_cmim w=7.62u l=7.62u m=1
xcin VCM BCN cap_cmim w=7.62u l=7.62u m=1
xmcp BCP SW INP VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xmcn BCN SW INN VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xpcp BCP SWB INP VDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xpcn BCN SWB INN VDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xmrp BCP SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xmrn BCN SWB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
.ends sacora_load3
