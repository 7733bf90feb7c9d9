* ---------------------------------------------------------------------------
* divider.spice: pulse-swallow feedback divider, N = 4P + S
* ---------------------------------------------------------------------------

* While rst is high the prescaler waits one ck edge into a divide-by-5 cycle
* and the counters wait in the last pck cycle of a frame, so the first fdiv
* edge comes exactly N ck edges after rst falls. ck must run for at least two
* cycles while rst is high, because the prescaler's reset is synchronous.
* S must be less than P.

.subckt divider ck p[3] p[2] p[1] p[0] s[1] s[0] rst fdiv vdd vss
xpresc ck mc rst pck vdd vss presc45
xprog  pck p[3] p[2] p[1] p[0] rst fdiv load vdd vss pcount
xswal  pck s[1] s[0] load rst mc vdd vss scount
.ends divider
