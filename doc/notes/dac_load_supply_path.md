# Supply path into VCTRL through the DAC sources and the filter tails

With the second revision's core in the top, psrr read 50.0 dB at tt, 47.7 dB at ss_hot and
46.8 dB at ss_cold (signoff sim psrr, 2026-12-20), with the old DAC step and pedestal still in.
The smaller step (2.6 mV) and the 42-unit pedestal put VCTRL at level 32 near 0.2 V instead of
0.29 V, and since the DAC's share of the ripple scales with the voltage on the load, the same
bench then read 53.1, 51.2 and 50.0 dB. Raising the biquad's gm for noise (see
`biquad_noise_gm.md`) took this back to 51.1, 49.3 and 48.7 dB.

We split the path in a scratch copy of the psrr deck with the blocks instanced flat. Each
candidate was removed in turn, either by giving a block its own quiet supply with its bias lines
forced ideally onto it, or by forcing one bias line to VDD minus its operating-point drop. The
table gives the phasor of VCTRL at 1 MHz for 1 V on VDD at ss_hot, and the rejection with that
path removed (scratch flat psrr, 2026-12-20).

| Path removed | VCTRL at 1 MHz (mV/V) | Rejection |
|---|---|---|
| none | 3.41 | 49.3 dB |
| DAC units, pedestal and their lines | 1.60 | 55.9 dB |
| pedestal alone | 2.21 | 53.1 dB |
| units alone | 2.14 | 53.4 dB |
| VBP error alone | 2.78 | 51.1 dB |
| biquad and VBF | 2.57 | 51.8 dB |
| VBF error alone | 2.76 | 51.2 dB |
| core (tank common mode through the varactors) | 3.55 | 49.0 dB |

The tank moves by -41.7 dB, but its share at VCTRL is small and partly cancels the rest. The
DAC and the filter carry about equal shares. Their paths are these:

- Every unit and pedestal cascode runs at 0.2 V of VSD at ss_hot, just above its saturation
  voltage of 0.19 V, because its drain (com) sits at the held-on switch's VSG, about 0.64 V,
  whatever OUT does. Its output conductance (gds/Id 0.56/V) lets the source's VSD move by
  -28 dB relative to VDD.
- VBP misses VDD by -62 dB at 1 MHz, because the 60 fF of wire to VSS works against the 97 pF
  bypass, and by -61 dB at DC through the 10 uA leg that feeds its diode.
- VBF misses VDD by -37 dB at 1 MHz. The biquad tails' drains sit at a VSS-referenced level, so
  their gate-drain capacitance (about 0.12 pF a cell after the gm rose) pulls the line against
  its 16 pF bypass.

The pedestal does not need to match the units' drain voltage, so its cascodes now drive OUT
directly and the held-on switches are gone. That leaves them about 0.6 V of VSD. The VBF bypass
went from 16 to 48 pF. psrr then reads 52.2 dB at ss_hot and 51.0 dB at ss_cold. After the
filter's mirror change (see `biquad_output_sink_triode.md`) the four corners read 53.4 dB (tt),
52.3 dB (ss_hot), 50.9 dB (ss_cold) and 52.8 dB (ff_cold), and the crossed corners 52.3 to
53.4 dB (signoff sim psrr, 2026-12-20).

What is left at 1 MHz is the units themselves (about -55 dB) and the VBP line (about -58 dB).
Either one would need a change to every unit (a separate n-well per switch pair at com, which
takes the body effect out of the switch's VSG and gives the cascode about 0.1 V more) or a VBP
route shielded to VDD. Neither is needed for the 46 dB target.
