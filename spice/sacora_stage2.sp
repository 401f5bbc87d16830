* Stage 2: stage 1 at half scale, without the calibration hold

.include sacora_mdac2.sp

.subckt sacora_stage2 VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN
+ P1 P1B P2 P2B P2E P2EB FEN FD1 FD0 D1 D0 VBP VBN0 VA0 VBP0

xmdac VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P2 P2B P2E SP SPB SZ SZB SN SNB VBP VBN0 VA0 VBP0
+ OUTP OUTN VCMFB VCMFB VBN VBN sacora_mdac2

* COMPARATORS
xcmps VDD VSS VINP VINN REFP REFN VCM P2EB P1 P1B QH QHB QL QLB sacora_cmps2

* DECISION
xdec VDD VSS QH QL FEN FD1 FD0 P1 D1 D0 SP SPB SZ SZB SN SNB sacora_dec

xwires VSS OUTP OUTN SUMP SUMN sacora_wires2
.ends sacora_stage2

* COMPARATOR PAIR
.subckt sacora_cmps2 VDD VSS VINP VINN REFP REFN VCM P2EB P1 P1B QH QHB QL QLB
xcmph VDD VSS VINP VINN REFP REFN VCM P2EB P1 P1B QH QHB sacora_cmp
xcmpl VDD VSS VINP VINN REFN REFP VCM P2EB P1 P1B QL QLB sacora_cmp
.ends sacora_cmps2

* ESTIMATED WIRING
.subckt sacora_wires2 VSS OUTP OUTN SUMP SUMN
cwop OUTP VSS 30f
cwon OUTN VSS 30f
cwsp SUMP VSS 10f
cwsn SUMN VSS 10f
.ends sacora_wires2
