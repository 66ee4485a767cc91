* Comparator: bias, preamplifier, offset trim and latch
.subckt comparator inp inn strobe comp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
xbias bias vdd vss preamp_bias
xpre inp inn outp outn bias vdd vss preamp
xlatch outp outn strobe comp vdd vss strongarm
xtrim outp outn bias trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss offset_trim

* wire estimates between the cells
cwb bias vss 5f
cwp outp vss 10f
cwn outn vss 10f
.ends
