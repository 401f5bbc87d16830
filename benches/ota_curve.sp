* Opamp input against differential output level, both OTAs open loop

.include opamps.sp

* The gain bench's sweep from -6 mV found no operating point at ss_cold until each bias cell's VCMI output
* had a start. This sweep from -3 mV converged without it at the four corners, and the start is kept.
.nodeset v(x1.vcmi)=0.34 v(x2.vcmi)=0.34

.control
set wr_singlescale
set wr_vecnames
* At +-3 mV the slope has fallen to 3 to 6 % of its value at zero at every corner, so the sweep covers the
* whole output swing. 10 uV steps leave some 80 points inside +-0.5 V at tt.
dc vid -3m 3m 10u
let vid = v(ID)
let vod1 = v(O1P) - v(O1N)
let vod2 = v(O2P) - v(O2N)
wrdata ota_curve.txt vid vod1 vod2
.endc
.end
