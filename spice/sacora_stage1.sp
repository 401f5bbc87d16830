* Stage 1: MDAC, comparators at +-Vref/4, decision logic

.include sacora_mdac1.sp

.subckt sacora_stage1 VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B CALHOLD FEN FD1 FD0 D1 D0 VBP VBN0 VA0 VBP0

xmdac VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P1E P2 P2B SP SPB SZ SZB SN SNB CALHOLD VBP VBN0 VA0 VBP0
+ OUTP OUTN VCMFB VCMFB VBN VBN sacora_mdac1

* COMPARATORS
* The sign of each threshold is set by the order of the reference pins.
xcmph VDD VSS VINP VINN REFP REFN VCM P1EB P2 P2B QH QHB sacora_cmp
xcmpl VDD VSS VINP VINN REFN REFP VCM P1EB P2 P2B QL QLB sacora_cmp

* DECISION
xdec VDD VSS QH QL FEN FD1 FD0 P2 D1 D0 SP SPB SZ SZB SN SNB sacora_dec

xwires VSS VINP VINN OUTP OUTN SUMP SUMN sacora_wires1
.ends sacora_stage1

* ESTIMATED WIRING
* Ideal capacitors stand for routing until the stage is extracted.
.subckt sacora_wires1 VSS VINP VINN OUTP OUTN SUMP SUMN
cwop OUTP VSS 50f
cwon OUTN VSS 50f
cwsp SUMP VSS 15f
cwsn SUMN VSS 15f
cwip VINP VSS 30f
cwin VINN VSS 30f
.ends sacora_wires1
