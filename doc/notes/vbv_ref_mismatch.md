# Mismatch spread of VBV

The first bipolar arrays had 16 diodes on a and 64 behind xr1. Eight fixed-seed mismatch
samples at tt spread VBV from 920.6 to 938.2 mV, a sigma near 5.5 mV (scratch operating points,
2026-12-20). Runs with one mismatch library at a time put about 2.9 mV on the HBTs, 2.7 mV on
the MOS devices and 1.4 mV on the rppd. The kit draws the HBT area mismatch once per instance,
10% whatever the size, so only the count averages it. The PTAT share of VBV, about 0.45 V,
multiplies the error of the 90 mV delta-VBE about five times.

The arrays went to 32 and 128 instances, the precision resistors to 1 um width, and the core
amplifier's input pair to 10/40 um. The bench's 8 samples at tt now spread 923.3 to 932.0 mV
(sigma 3.4 mV). More HBTs would buy little, since four times the count halves only the HBT
share.

With fine_gain run on 8 fixed-seed mismatch samples at tt (the kit's mismatch models of its MOS
devices, resistors, capacitors and HBTs, in the bias, reference, DAC, filter, drawn core and
buffer), VBV spread 927.7 to 934.8 mV (sigma 2.54 mV) and VGB at
level 32 721.7 to 729.6 mV; the fine gain read 190.9 to 206.0 Hz/LSB (sigma 5.1), the lowest
at sample 3, where the coarse search chose code 8 rather than 7 (`signoff sim
signoff/gainslope_dco.toml fine_gain --corner tt --samples 8` on aabcac6,
2026-12-20). The nominal run read 205.8 Hz/LSB at code 7.
