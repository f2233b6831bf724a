Design review
=============

Before any design work the plan was worked through case by case, by hand and from the kit's model
files: headroom, range, stability and start-up at the worst corner with real loads, the logic's
sequences, and the CPU time of the longest run. Each finding below came with its failing case,
and the plan was fixed for every one of them. A second reading of the plan added cases S1 and S2.
The last column names the test or run that covers the finding, and its result where it has run.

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
     - whole prints VCTRL's drift over its window. At tt the whole circuit reads 206.4 Hz/LSB against 205.8 from fine_gain at COARSE 8, and VCTRL drifts -1.2 mV over the window (CI run of 55c545a, 2026-12-20).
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
     - startup. A planted fault with the tail current cut is not built yet and stands in the pending list.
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
     - startup and whole print the settled amplitude. The model is not built yet.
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
     - The four clamped thermometer codes are registered, and a registered one-hot y selects
       each bit of T through a 4:1 mux.
     - In the RTL. The timing row is pending until the logic's flow is built.
   * - R9
     - The varactor sits in depletion, and the AC-coupled fallback crossed the C-V minimum, so
       Kv changed sign inside levels 1 to 62.
     - serious
     - DC coupling kept, the device sized for the depletion slope, the tank's capacitance
       budget rebuilt from the first C-V run.
     - C-V run at tt, ss_hot and ff_cold (doc/varactor_cv.png). coverage prints whether f rises
       over levels 1, 32 and 62. The control range stays on the falling side of the C-V at tt, ss_hot and ff_cold, and coverage reads f rising over levels 1, 32 and 62 for every code at all four corners (CI run of 55c545a, 2026-12-20).
   * - R10
     - PMOS bias diodes fed by plain NMOS mirrors let VDD into VCTRL, 28 to 48 dB at 1 MHz.
     - serious
     - NMOS legs that feed PMOS diodes are cascoded, and every bias line is bypassed to its
       own rail.
     - psrr from DC to 10 MHz. pushing prints dVCTRL/dVDD. psrr reads 51.3, 42.4, 48.1 and 54.3 dB at tt, ss_hot, ss_cold and ff_cold, and pushing prints dVCTRL/dVDD of 3.2 to 6.2 mV/V (CI run of 55c545a, 2026-12-20).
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
     - fine_gain at every corner. Fine gain reads 128.1 Hz/LSB at ff_cold and 327.0 at ss_hot, outside 150 to 300. The row is pending (CI run of 55c545a, 2026-12-20).
   * - R13
     - At 0.4 mA the biquad's gm cells give 14.5 nV/rtHz against 10 budgeted.
     - minor
     - Budget noted. The filter's .noise will feed the model.
     - The model is not built yet.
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
     - The model is not built yet; the rule stands in its pending row.

Changes since the review
------------------------

Two changes to the plan came out of the first circuits and have not had the same review yet.

The core's tank common mode is no longer the pair's VGS alone. In oscillation the tank sat about
0.1 V below the pair's static VGS, and with its swing the varactors reached their C-V minimum near
VCTRL 0.4 V, so a 66 Ohm rppd now lifts the pair's common source by about 0.36 V. The tank then
sits near 0.8 V at tt, which costs the tail its headroom at the slow corners, and the common mode
follows the tail current. Both the tail's finger and the VBT bypass were changed for it.

The d_cosim wrapper of the logic has one input vector and two 32-bit output vectors, because
d_cosim reads bits 32 and up of a wider output port back as bits 0 to 31.
