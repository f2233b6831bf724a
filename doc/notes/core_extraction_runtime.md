# Core transients on the extraction ran 90 times slower

Magic extracts one sg13_lv device for each gate finger, 2895 in the core. With that netlist in
place of the schematic, startup at tt took 22.8 min against 13.5 s (startup on a scratch
configuration with the core's layout, 2026-12-20), so coverage, pushing, startup and buffer on
the extraction would have taken hours a corner.

`make core-netlist` now runs signoff's extraction and `layout/merge_fingers.py`, which merges the
fingers that share model, gate, bulk, length, finger width and both diffusion nets back into one
device with ng fingers, 21 in all. Each net's junction area and perimeter are the sums of what
Magic gave the fingers on that net, and every extracted capacitor and resistor segment is kept.
The configurations take that file as the core's extraction, and signoff still matches it against
the schematic and holds it to Magic's capacitance.

A 35 ns core transient then took 41 s at tt, against 14 s on the schematic. Most of it went into
factoring the matrix, which the extraction's 860 coupling capacitors fill in, and KLU took it to
13 s with the same frequency within 0.2 kHz (scratch copies of a fine_gain deck, 2026-12-20).

At ss_hot the first clean-clone CI run on the extraction failed twice, because the operating
point with the VBV reference's HBTs did not converge under KLU, where SPARSE converges (coverage
and whole, ss_hot, CI run of 7aa05a6, 2026-12-20). A deck whose operating point fails under KLU
now runs again with SPARSE, which at ss_hot happens for about one run in eight.

The second clean-clone CI run failed on one point of coverage at ss_hot: the operating point of
code 3 at level 62 failed under KLU, and the SPARSE rerun stalled for more than 10 min (CI run of
ddcee9e, 2026-12-20; the same SPARSE deck alone was still running after 10 min). The same deck with
the gates' preset 2 mV higher converged under KLU and ran in 14 s. A core transient is now stopped
after 5 min, and a run that stalls or finds no operating point is tried again with its preset
2 mV higher, within the same limit of six runs.

The reference's HBTs then left the core transients altogether (the note "Coverage at ss_hot came
within 2 min of its time limit"). With its cause gone, the retry with a moved preset was taken out
again, in the core transients and in the whole testbench's presets: a core transient that runs
past 5 min now fails its bench. The SPARSE rerun after a failed KLU operating point stays, in one
check shared by the decks and the whole testbench, which still carries the reference.
