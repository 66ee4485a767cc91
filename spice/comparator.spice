* Comparator: bias, preamplifier and latch
.subckt comparator inp inn strobe comp vdd vss
xbias bias vdd vss preamp_bias
xpre inp inn outp outn bias vdd vss preamp
xlatch outp outn strobe comp vdd vss strongarm

* wire estimates between the cells
cwb bias vss 5f
cwp outp vss 10f
cwn outn vss 10f
.ends
