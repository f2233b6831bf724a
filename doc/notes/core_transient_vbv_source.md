# Coverage at ss_hot came within 2 min of its time limit

A clean-clone run of `.ci/run` on 6cb1c92 (2026-12-20, 46.8 min on 8 cores) passed, but coverage
at ss_hot took 28.4 min against the bench's 30-min limit, and CI on the same commit failed after
48.8 min. The part of CI's output on record does not name the row that failed; a time-out of
coverage at ss_hot is the likely cause, not a confirmed one. Fourteen minutes into the local run,
the logs of the benches then running held 7 core transients whose operating point had failed
under KLU and run again with SPARSE, and 2 that had stalled and were tried again with the gates'
preset moved; the logs were not read again at the end of the run.

The one failed run whose log was read (code 3 at level 62, ss_hot, from an earlier coverage run)
named nodes of the VBV reference in its singular-matrix warnings (`xvbv.q2`, a mirror's noise
node), whose 160 HBT instances carry self-heating. A copy of one coverage deck at ss_hot took 22.2 s with
the reference and 4.1 s with VBV from a source at the reference's operating point, 0.1 MHz apart
in frequency and with the same gate error within 0.03 mV (scratch copies of code 3 at level 62,
2026-12-20).

The core transients now take VBV from a source at the value that the reference gives at the
point's own operating point: the corner, the supply and the mismatch sample of the run, from the
same control deck that gives VCTRL. Behind its 538 kOhm and 43 pF filter VBV does not move within
a 100 ns run, and the gates reach it through 200 kOhm. The reference itself stays in the control
deck, in psrr, in its own bench and in the whole testbench, which therefore still carries its
start-up, its current and its supply coupling.

Coverage at ss_hot then took 2.5 min on its own, with no operating point failed, and read
93.6 MHz (`signoff sim signoff/gainslope_dco.toml coverage --corner ss_hot` on aabcac6, 2026-12-20), and the
next clean-clone run of `.ci/run` took 26.0 min in all (CI run of aabcac6, 2026-12-20).

In the second clean-clone CI run after the change (7aca164), no bench's log held a SPARSE rerun
or a stalled run; the first run's logs were not searched. The retry with the gates' preset moved
2 mV, added for the stalls, was then taken out.
