* Stage 1: MDAC, comparators at +-Vref/4, decision logic
* The MDAC is a drawn cell: signoff supplies its extraction, or with --schematic the netlist that LVS compares.

.subckt sacora_stage1 VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B CALHOLD FEN FD1 FD0 D1 D0 VBP VBN0 VA0 VBP0

xmdac VDD VSS VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P1E P2 P2B SP SPB SZ SZB SN SNB CALHOLD VBP VBN0 VA0 VBP0
+ OUTP OUTN VCMFB VCMFB VBN VBN sacora_mdac1

* COMPARATORS
xcmps VDD VSS VINP VINN REFP REFN VCM P1EB P2 P2B QH QHB QL QLB sacora_cmps1

* DECISION
xdec VDD VSS QH QL FEN FD1 FD0 P2 D1 D0 SP SPB SZ SZB SN SNB sacora_dec

xwires VSS VINP VINN OUTP OUTN sacora_wires1
.ends sacora_stage1

* COMPARATOR PAIR
* The sign of each threshold is set by the order of the reference pins.
.subckt sacora_cmps1 VDD VSS VINP VINN REFP REFN VCM P1EB P2 P2B QH QHB QL QLB
xcmph VDD VSS VINP VINN REFP REFN VCM P1EB P2 P2B QH QHB sacora_cmp
xcmpl VDD VSS VINP VINN REFN REFP VCM P1EB P2 P2B QL QLB sacora_cmp
.ends sacora_cmps1

* ESTIMATED WIRING
* Ideal capacitors stand for the routes between cells until the stage is drawn. The summing nodes lie
* inside the drawn MDAC, whose extraction carries them.
.subckt sacora_wires1 VSS VINP VINN OUTP OUTN
cwop OUTP VSS 50f
cwon OUTN VSS 50f
cwip VINP VSS 30f
cwin VINN VSS 30f
.ends sacora_wires1
