# CI took 31.8 min once the model came in

The first clean-clone run of `.ci/run` with the model and the logic's benches (c3c055f,
2026-12-20) ended SIGNOFF PASS on both configurations but took 1908 s, against the 30 min that
CI aims at. The spec check of the models configuration took 1720 s and the planted faults 142 s.
The whole testbench at tt, the longest run, started 717 s into `signoff run`, against about
600 s before the model came in, because the model's 12 runs (four corners and 8 samples at tt)
wait ahead of it in signoff's queue.

Each model run took 128 to 503 s there, most of it in its control-noise deck (57 to 395 s). That
deck ran plain Newton before gmin stepping at each of its seven operating points, carried a
second extracted core for the gate resistors' noise, and swept its consistency check over the
whole band. A copy of the tt deck took 58 s as it was and 38 s with `.options noopiter`.

The deck now starts every operating point with gmin stepping, as the DAC levels' deck already
did, the gate resistors' noise comes from the tank's deck, whose core has VCTRL and VBV from
sources already, and the check runs at 1 MHz alone. The model at tt then took 92 s in all, its
control-noise deck 32 s, with the same figures but one (`signoff sim signoff/gainslope_dco.toml
model --corner tt --samples 0`, 2026-12-21). That one is the tank's excess-noise factor, 4.84
before and 5.65 after, because the tank's .noise had run at the last VGB of the AC grid (1.3 V)
instead of at level 32's VGB; the tank's phase noise went from -127.1 to -126.5 dBc/Hz and the
total at tt from -114.63 to -114.59 dBc/Hz.

In the 31.8-min run, sample 5's control-noise deck alone took 395 s, and its second core read
5.9 nV/rtHz of gate-resistor noise on VGB at 1 MHz against 1.1 at every other sample, and VBV
0.68 nV/rtHz against 0.04. Its phase noise read -111.74 dBc/Hz. The one-run check of the same deck
read 8.06 nV/rtHz, where the parts added to 11.3, and nothing compared the two. In the next
clean-clone run (15149e0, 2026-12-21), with the gate noise from the tank's deck, sample 5 read 1.1
and 0.04 nV/rtHz like the rest and -113.01 dBc/Hz. The model now fails a run whose parts and
one-run check disagree by more than 1 dB.
