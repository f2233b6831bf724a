# Whole testbench's envelope test depended on the tank's phase

After the second revision the whole testbench at tt reported no fine gain, because word 40.5
read an envelope change of 0.39% over 10 ns against the 0.2% allowed, while its cycle amplitudes
over the last 200 ns stayed within 0.1 mV of 582.9 mV (`signoff sim signoff/gainslope_dco.toml
whole --corner tt`, 2026-12-20). The test compared means of |v(tp) - v(tn)| over 8 modulator
cycles. 17.8 ns holds about 32.3 tank cycles, and the part cycle at each end moved the mean by a
few tenths of a percent, depending on where the tank's phase fell. The unit test used a tone of
exactly four times 450 MHz, which hid it.

The test now averages the half peak-to-peak amplitude of whole tank cycles over the same 8
modulator cycles. On the same waveforms it reads 0.0009% and 0.00006%, and the unit tests add two
tones off the modulator's grid.
