# alnus-sar

alnus-sar is the housekeeping ADC of a power-management chip on SKY130: a 10-bit, 500 kS/s, fully differential charge-redistribution SAR that digitises divided rails, load currents and die temperature for the chip's telemetry and fault loops. Its main figures are untrimmed offset and linearity. It carries the 8-bit asynchronous SAR for low-energy radios by Harpe et al. ("A 12fJ/Conversion-Step 8bit 10MS/s Asynchronous SAR ADC for Low Energy Radios") to this kit, with four changes:

- 10 bits instead of 8, for telemetry accuracy;
- cap_mim_m3_1 units of 4.0 x 4.0 um instead of 0.5 fF fringe units, because the kit's mismatch model gives a 1.0 x 1.0 um unit a sigma of 2.87 %, which would put the MSB's weight error at 0.46 LSB, while the 4.0 x 4.0 um unit keeps it near 0.11 LSB;
- a synchronous 7 MHz clock, 14 clocks a conversion, instead of asynchronous timing;
- a PMOS-input preamplifier ahead of the StrongARM latch, which divides the latch's offset by its gain and keeps the kickback off the array.
