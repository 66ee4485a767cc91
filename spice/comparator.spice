* Comparator: preamplifier and latch
.subckt comparator inp inn strobe comp vdd vss
xpre inp inn outp outn vdd vss preamp

* wire estimate
cwp outp vss 10f
cwn outn vss 10f

xlatch outp outn strobe comp vdd vss strongarm
.ends
