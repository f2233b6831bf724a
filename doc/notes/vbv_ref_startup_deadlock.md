# Start-up blocked by the cascode gate

Once the mirror was cascoded, the start-up kick on the mirror gate no longer started the
reference. The cascode gate is generated from the NMOS bias line, which carries no current
until the mirror does, so it stayed at the supply and held every cascode off. In the 200 us
supply-ramp transient at tt, nothing ran for 65 us. Then the kick, which pulled the mirror gate
to 0 V, drove the reference to 1.17 V. The core amplifier's own tail collapsed when it
answered, and the kick fired again, a relaxation oscillation with a period of 7 us (scratch
transient, tt, 2026-12-20).

A second kicker now pulls the cascode gate down with the first. Both are weak (0.5/8 um, about
4 uA), so the mirror gate is walked down instead of slammed to ground.
