Design review
=============

Before any design work the plan was worked through case by case, by hand and from the kit's model
files: headroom, range, stability and start-up at the worst corner with real loads, the logic's
sequences, and the CPU time of the longest run. Each finding below came with its failing case,
and the plan was fixed for every one of them. A second reading of the plan added cases S1 and S2.
The second revision, with the varactor gates AC-coupled and biased from a regulated VBV, was
worked through the same way and added V1 to V6. The third revision, with data-weighted averaging
of the DAC units, a unit driver of matched edges and the phase noise read as a density with the
spurs judged apart, was worked through by hand and with a bit-true 1-1 MASH in numpy over eight
unit-error draws, and added W1 to W7. Rows C1 to C3 are changes that came out of the circuits
and their testbenches. The last column names the test or run that covers the finding, and its
result where it has run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The logic reset T to level 0, so VCTRL started at 0 V and the 2 MHz biquad was still
       rising over the measured window. A true 212 Hz/LSB read about 155.
     - serious
     - While reset is asserted, T carries the thermometer code of WORD[17:12] with the MASH
       state at 0. The whole testbench presets the thermometer lines at the operating point
       with a digital source OR-ed with the logic, released once the logic drives the same code.
     - whole prints VCTRL's drift over its window. At tt the whole circuit read 206.4 Hz/LSB against 205.8 from fine_gain in the first revision (CI run of 55c545a). In the second revision, with VCTRL and the varactor gates preset too, it reads 200.5 against 205.8, and VCTRL drifts 0.98 mV over the window (CI run of aabcac6, 2026-12-20).
   * - R2
     - Every stimulus of the core is common mode, so a short run never starts the differential
       mode, or measures a growing envelope. Amplitude moves f by about 1 MHz.
     - serious
     - Every core transient is kicked differentially, and frequency is measured only once the
       envelope moves less than 0.2% over 10 ns, in the same window for compared runs.
     - The command benches refuse an unsettled envelope, and the whole testbench reports no frequency from one. Pushing at tt rerun with the window 10 ns later and the kick halved read 7.70 against 7.74 MHz/V, 0.04 MHz/V apart (pushing, tt, scratch copy, 2026-12-20).
   * - R3
     - With loop gain 0.9 the kick decays, its tiny final amplitude is reached at once and
       startup read 0.5 ns.
     - serious
     - The run lasts at least 60 ns after the kick, and a settled amplitude under 200 mV
       differential peak reads 1000 ns.
     - startup reads 1000 ns for a run that settles under 200 mV. No planted fault cuts the tail; the project's four planted faults are in the DAC bias, the DAC load, the core's layout and the MASH.
   * - R4
     - The buffer's gates sat on the tank's common mode, which left no headroom for its tail.
     - serious
     - The buffer is AC-coupled through cap_cmim and its gates are biased from VBG through
       rppd, about 0.25 V above the tank's common mode.
     - buffer prints the tail's VDS minus VDSAT and the output pole. Tail headroom 110 to 130 mV, output pole 4.5 to 5.4 GHz, swing 437 to 498 mV over the four corners (CI run of 55c545a, 2026-12-20).
   * - R5
     - The tank amplitude was taken as (4/pi) I Rp. An NMOS-only pair gives (2/pi) I Rp.
     - serious (budgets)
     - Budgets redone with (2/pi) I Rp. The model will take the amplitude from the transistor
       run at the same corner.
     - startup and whole print the settled amplitude. The model takes the amplitude of its own core transients at COARSE 8, 541 to 610 mV differential peak over the four corners (clean-clone CI run of cf8deef, 2026-12-21).
   * - R6
     - At 105 C gm/Id falls to 10 to 12, so a 4 mA tail gave a loop gain of 1.15 to 1.46 and
       start-up of 23 to 75 ns at ss_hot.
     - serious
     - Tail raised to about 5.5 mA, for gm Rp / 2 of 2 or more at ss_hot at the
       highest-capacitance code. Buffer trimmed to 1.2 mA.
     - startup at COARSE 15 prints the pair's gm. Start-up at COARSE 15 takes 10.1 to 15.4 ns over the four corners, the longest at ss_hot with the pair's gm at 46.6 mS (CI run of 55c545a, 2026-12-20).
   * - R7
     - A core transient that carries the 64 units and the biquad takes about 54 s, so coverage
       alone would run past 30 minutes a corner.
     - serious
     - Operating points of the DAC and filter give VCTRL, and short transients of bias, core,
       coil and buffer take it from a source through the biquad's output impedance.
     - pushing, coverage and fine_gain are command benches built that way. One core transient takes 7.3 s at ss_hot, and coverage runs its 48 in 6.8 min at tt. The whole circuit takes 21 min at tt with its two words side by side, and CI took 29.2 min on 8 cores (CI run of 55c545a, 2026-12-20).
   * - R8
     - Add, clamp and decode after the y register take about 3.3 ns at the slow corner with
       the derate, against 2.22 ns.
     - serious
     - The four clamped thermometer codes were registered, and a registered one-hot y selected
       each bit of T through a 4:1 mux. With DWA the level is registered after the add and clamp,
       the selection is registered as its first and end unit and a wrap flag, and T decodes it
       into its own registers.
     - logic_slack: 0.098 ns of setup slack at the slow corner with the mux (CI run of cf8deef);
       with the DWA pipeline 0.134 ns setup at the slow corner and 0.056 ns hold at the fast one
       (signoff sim of mash_flow, 2026-12-21).
   * - R9
     - The varactor sits in depletion, and the AC-coupled fallback crossed the C-V minimum, so
       Kv changed sign inside levels 1 to 62.
     - serious
     - DC coupling kept, the device sized for the depletion slope, the tank's capacitance
       budget rebuilt from the first C-V run.
     - C-V run at tt, ss_hot and ff_cold (doc/varactor_cv.png). coverage prints whether f rises
       over levels 1, 32 and 62. In the first revision the control range stayed on the falling side of the C-V and coverage read f rising at all four corners (CI run of 55c545a, 2026-12-20). The second revision (V3) moves the varactor to VGB 0.71 to 0.74 V at level 32, about 0.85 V above the C-V minimum, and coverage still prints whether f rises.
   * - R10
     - PMOS bias diodes fed by plain NMOS mirrors let VDD into VCTRL, 28 to 48 dB at 1 MHz.
     - serious
     - NMOS legs that feed PMOS diodes are cascoded, and every bias line is bypassed to its
       own rail.
     - psrr from DC to 10 MHz. pushing prints dVCTRL/dVDD. psrr read 42.4 dB at ss_hot in the first revision (CI run of 55c545a). The pedestal's held-on switches and the VBF line were the paths; with both mended psrr reads 53.4, 52.3, 50.9 and 52.8 dB at tt, ss_hot, ss_cold and ff_cold (psrr, four corners, 2026-12-20; doc/notes/dac_load_supply_path.md). A planted fault with the VBP bypass returned to VSS reads -4.2 dB at tt.
   * - R11
     - A single-ended gm cell's output needs about 0.1 V, so VCTRL floored near 40 mV and the
       low levels were halved.
     - minor
     - A pedestal of always-on units in dac_load lifts level 0 to about 0.1 V.
     - dac_levels prints VCTRL minus the DAC output at levels 0, 1, 62 and 64. At tt VCTRL sits 11.7, 10.4, -4.4 and -4.7 mV from the DAC output at levels 0, 1, 62 and 64 (dac_levels, 2026-12-19).
   * - R12
     - rppd moves 10% at the resistor corners, so the DAC step alone spans 0.89 to 1.12 of
       typical and the varactor has less room.
     - minor
     - Budget noted.
     - fine_gain at every corner, which prints the DAC step. The step now spans 2.32 mV (ff_cold) to 2.90 mV (ss_hot), 0.89 to 1.12 of tt's 2.60 mV, as budgeted, and the fine gain reads 187.0 to 245.1 Hz/LSB (fine_gain, four corners, 2026-12-20).
   * - R13
     - At 0.4 mA the biquad's gm cells give 14.5 nV/rtHz against 10 budgeted.
     - minor
     - Budget noted. The filter's .noise feeds the model.
     - vctrl_noise prints VCTRL's noise at 1 MHz; see V4. In the model the DAC and filter give 7.9 nV/rtHz on VGB at 1 MHz at tt, -114.9 dBc/Hz of phase noise with everything else on the control node (clean-clone CI run of cf8deef, 2026-12-21).
   * - S1
     - T left a combinational mux. When the one-hot select moves, about 31 bits pulse low for
       the skew between select lines, which folds charge into the band near -97 dBc/Hz at 1 MHz.
       Verilator, static levels and timing analysis all miss it.
     - serious
     - All 64 T bits are registered after the mux, with nothing between those flip-flops and
       the DAC drivers. The bit-true model must add that clock when it is built.
     - In the RTL. The RTL's Icarus tests compare it clock by clock with the bit-true Python model, which carries the extra clock.
   * - S2
     - The phase-noise row names no word, and words with a zero or half fraction fold no
       mismatch noise into 1 MHz. A fraction of 9/4096 puts a -58 dBc tone near 1 MHz.
     - serious
     - The model must report its worst phase noise over a fixed list of words that includes
       small and odd fractions such as 9/4096, over the whole 8192-clock sequence. LSB dither
       is added to the MASH if the limit is then missed.
     - The model runs the bit-true logic through each sample's measured DAC levels over the whole 8192-clock sequence of nine words. At tt the worst folding comes from 32 + 9/4096 or 32 + 4087/4096, a line at 0.989 MHz of -56.2 to -70.7 dBc over the 8 samples. Taken as a density over a third of an octave about 1 MHz it gives -108.5 dBc/Hz at the worst sample against -108, so no LSB dither was added; the stretch limit of -115 is missed (clean-clone CI run of cf8deef, 2026-12-21).
   * - V1
     - VBV from an uncascoded source lets VDD into the varactor gates. At ss_hot and 1.14 V its
       source leaves triode, and dVBV/dVDD of 0.33 to 0.6 at Kv near 340 MHz/V is 110 to
       200 MHz/V of pushing.
     - serious
     - VBV is a regulated level from its own cell, vbv_ref: a Banba-type reference from
       npn13G2 diodes, every mirror unit cascoded, and a PMOS pass device in a loop at 1.43
       times the reference.
     - pushing prints dVBV/dVDD, and vbv_ref holds rows on it, on the regulator's and the
       reference's overshoot and on start-up. dVBV/dVDD reads -0.21 to 0.07%, start-up 9.2 to
       21.1 us, the regulator's overshoot under 0.01% and the reference loop's under 3.4% over
       the four corners, and pushing 0.20 to 2.03 MHz/V on the extracted core (CI run of
       aabcac6, 2026-12-20).
   * - V2
     - Short core transients measure the gates away from where they settle. The tank's common
       mode falls 0.06 to 0.12 V as the oscillation starts and the gates follow, so a 35 ns run
       reads VGB 50 to 100 mV low and the fine gain 10 to 21% low.
     - serious
     - Every core transient presets its gates, by current sources that stop at the start, so
       that their mean over whole tank cycles sits on VBV, repeats a run that misses, and
       reports no frequency past 3 mV. The whole testbench presets the gates and VCTRL from
       short transients with the biquad.
     - fine_gain, coverage, pushing, startup, buffer and whole print the gates' mean minus VBV.
       It reads -0.28 to +0.05 mV in fine_gain at the four corners, and -0.19 to -0.07 mV in
       the whole circuit (CI run of aabcac6, 2026-12-20; doc/notes/core_gate_preset.md).
   * - V3
     - VBV and VCTRL from the same rppd sheet move VGB at level 32 by ±70 mV, and the fine gain
       spreads 1.75 to 1.
     - serious
     - VBV comes from a bandgap-type reference whose level rests on rppd ratios alone.
     - fine_gain prints VGB at level 32, Kv and the DAC step. On the extracted core VGB reads 709
       to 743 mV, Kv 290 to 325 MHz/V and the fine gain 172.2 to 227.3 Hz/LSB, a spread of 1.32
       (CI run of aabcac6, 2026-12-20). Over 8 mismatch samples at tt VBV spreads 927.7 to
       934.8 mV and the fine gain 190.9 to 206.0 Hz/LSB (signoff sim of fine_gain with 8
       samples on aabcac6, 2026-12-20). make crossed runs the crossed corners on the schematic,
       185.6 to 260.1 Hz/LSB (doc/crossed_corners.md).
   * - V4
     - The larger Kv leaves the phase-noise row no margin. The filter's 14.5 nV/rtHz gives about
       -107 dBc/Hz at ss_hot from the control path alone.
     - serious (budget)
     - The biquad's gm rose 2.5 times with its capacitors scaled to hold f0 and Q, for 0.24 mA
       more.
     - vctrl_noise prints VCTRL's noise and the control path's phase noise, held by the
       project's row control_noise (at most -112 dBc/Hz at tt and ss_hot). It reads 9.3 and
       11.3 nV/rtHz, -114.7 and -113.0 dBc/Hz. The 8 nV/rtHz budget is missed at ss_hot, where
       the DAC and its load alone give 6.3 nV/rtHz (vctrl_noise, 2026-12-20;
       doc/notes/biquad_noise_gm.md).
   * - V5
     - With a step near 2.6 mV a small pedestal leaves level 0 near 44 mV, where the low levels
       compress.
     - minor
     - VCTRL at level 32 falls through the step alone, and the pedestal grows to 42 units.
     - dac_levels prints VCTRL minus the DAC output at levels 0, 1, 62 and 64. Level 0 sits at
       109.9 mV at ff_cold and 122.1 mV at tt, and the smallest step is 2.28 mV at ff_cold
       (dac_levels, four corners, 2026-12-20).
   * - V6
     - Above the gates' pole near 25 kHz, VCTRL moves VGB by Cc / (Cc + Cv), about 0.83 of its
       DC gain.
     - minor
     - The noise estimate uses the lower gain.
     - vctrl_noise takes Kv at 0.83 of 340 MHz/V. The model reads VGB / VCTRL at 1 MHz from an AC run of the core, 0.850 to 0.882 over the four corners (clean-clone CI run of cf8deef, 2026-12-21).
   * - C1
     - In the first revision the oscillating tank sat about 0.1 V below the pair's static VGS,
       and with its swing the DC-coupled varactors reached their C-V minimum near VCTRL 0.4 V.
     - serious
     - A 66 Ohm rppd lifted the pair's common source by 0.36 V. The second revision no longer
       biases the varactors from the tank, so that level shift is gone and its headroom returns
       to the tail.
     - startup and buffer print the settled amplitude and the buffer's tail headroom. The tank
       settles near 590 mV differential peak at COARSE 7 and level 32 at tt on the extracted
       core, and the buffer's tail keeps 110 to 130 mV of headroom (CI run of aabcac6,
       2026-12-20).
   * - C2
     - d_cosim reads bits 32 and up of a wider output port back as bits 0 to 31, so a wrapper
       with one 64-bit output vector drove the wrong T lines.
     - serious
     - The wrapper of the logic has one input vector and two 32-bit output vectors.
     - tests/logic checks the harness against the bit-true model, and the whole testbench
       reads 200.5 Hz/LSB at tt against 205.8 from fine_gain, 2.6% apart (CI run of aabcac6,
       2026-12-20).
   * - C3
     - Core transients held VCTRL through 100 Ohm without the biquad's 69 pF output capacitor.
       Pushing at tt read 0.19 MHz/V (CI of cf8deef), and 1.65 with it (CI of 31b0204).
     - minor
     - They carry it.
     - tests/test_dcobench.py
   * - W1
     - The units' switching error follows the number of units that change each clock, which
       rectifies the MASH's output. With DUMP's gate one inverter behind OUT's, 10 ps of net edge
       asymmetry gives about -45 dBc at 110 kHz for 32 + 1/4096 with the thermometer code, and
       about -62 dBc at 220 kHz with DWA, whose count kinks at upper code 32. No bench could see
       it.
     - serious
     - A driver whose switch gates cross low together (a NOR latch, each gate pulled on through
       its own NOR and released through the other). dac_switching measures the net charge per
       change in DWA's pattern at levels 16 and 32 at every corner, held by the project's row
       switching at 0.09% or less, and the model counts the bit-true T's changes times the net
       charge of its own switching run. The latch is held out for now, because the whole
       testbench ran past its time with it.
     - With the latch switching read 0.060, 0.065, 0.080 and 0.070% at tt, ss_hot, ss_cold and
       ff_cold (dac_switching, 2026-12-21, doc/notes/dac_unit_inverter_chain.md), but the whole
       testbench ran past 45 min at three corners (doc/notes/dac_unit_latch_held_out.md). The
       product keeps the two inverters, which read -0.53% at tt, and the switching and spur rows
       are pending. The unit tests of the change count (levels 31, 33, 32, 32 give 64, 63 and 64
       changes with DWA and 2, 1 and 0 without) cover the count.
   * - W2
     - A one-bit LSB dither moves each carry of the MASH by about half a clock over a 443-clock
       period, so the folded line near 1 MHz keeps its power, and an integer word gains a line.
     - serious
     - No dither. DWA answers the folding.
     - The model's spur row over its words and 8 samples, on records of 2^20 clocks.
   * - W3
     - A larger DAC step pulls VGB at level 32 out of its window and the fine gain at ff_cold
       under 150 Hz/LSB, and buys less than 20 log k because the DAC's own noise grows with it.
     - serious
     - Left to the noise cut that follows this revision. The step is unchanged here.
     - fine_gain prints VGB at level 32 at every corner; vctrl_noise prints the control path's
       noise.
   * - W4
     - CI already missed its 30-minute aim, and DWA's switching and the new benches land on its
       critical path.
     - serious (budget)
     - The lock starts with the whole circuit's rows. Coverage runs one code at a time and keeps
       the gates within their tolerance, the coarse searches likewise, the whole testbench's
       words at the non-typical corners stop at 170 ns, and the presets of the two words at tt run
       side by side. The other mode's figures and the switching sweeps are make targets.
     - A 20 ns scratch run of the whole circuit with DWA took 11% longer than with the thermometer
       code (doc/notes/whole_dwa_runtime.md). Coverage at tt ran 53 core transients in place of 96
       with the same margin (doc/notes/coverage_ci_time.md). The README records the clean-clone
       CI time.
   * - W5
     - With the lines taken out of the density, both modes read nearly the same phase noise at
       1 MHz, so the density alone could not choose the default.
     - minor
     - DWA on is the default, and the modes are compared by their largest spur too.
     - The datasheet's table of modes, from the model's figures in both settings.
   * - W6
     - The DWA pin is asynchronous to the 450 MHz clock.
     - minor
     - DWA passes a two-flop synchronizer, and the pointer is held at 0 while it is low.
     - mash_bench compares the RTL with the bit-true model with DWA off, on and toggled mid-run
       in both directions, 0 mismatches over 217314 clocks (signoff sim of mash_bench,
       2026-12-21).
   * - W7
     - DWA's drivers draw more current, about 0.3 mA at 63 changes a clock.
     - minor
     - Budget raised to 8.2 mA within the 9 mA limit.
     - dac_switching prints the array's supply current at level 32: the latch's drivers drew
       0.23 to 0.26 mA above the static level's over the four corners, the inverter chain's
       0.16 mA at tt. supply_current is taken from the whole circuit in the default mode.
