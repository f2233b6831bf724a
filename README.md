# gainslope-dco

gainslope-dco is a 1.8 GHz digitally controlled LC oscillator for the clock-multiplier PLL of an
optical-link transceiver, on IHP SG13G2 at 1.2 V. An 18-bit frequency word sets it. The upper
6 bits select a level of a 64-unit current DAC, and a 1-1 MASH clocked at 450 MHz dithers that
level with the lower 12 bits. A gm-C biquad filters the DAC output onto the varactor control
node (VCTRL) of an NMOS cross-coupled core with a 4-bit cap_cmim coarse bank, and a CML buffer
drives the outputs.

The logic selects the DAC's units by data-weighted averaging (DWA, the default, set by a static
pin): each clock takes the `level` units that follow the last unit used, so every unit is used
equally and its static error is shaped away from the offsets a PLL passes. With DWA off the units
follow the thermometer code. About 64 units change each clock with DWA, so the net charge that a
change leaves on the output must stay within 0.09% of a unit's charge per clock. The units' driver
is still the inverter chain of the second revision, which leaves 0.44 to 0.75%. A driver of matched
edges met 0.09% at every corner but made the whole testbench too slow for CI and was held out
(`doc/notes/dac_unit_latch_held_out.md`), so the switching and spur rows are pending.

Its main figure is supply rejection. Every node from the DAC load to the varactor, and every
bias of a tank capacitance, is referenced to VSS. VDD reaches VCTRL only through the output
conductance of cascoded sources, and reaches the tank only through the tail's output
conductance.

The varactors' gates are AC-coupled to the tank through cap_cmim and sit on VBV, a regulated
level near 0.93 V from a bandgap-type reference of the kit's HBTs (`vbv_ref`), through 200 kOhm.
Their source, drain and n-well are on VCTRL, so the varactor sees VGB = VBV - VCTRL, about 0.73 V
at mid level, where its gain at the control node varies least over the corners. That is what
holds the fine gain without a trim.

```
WORD[17:12] ---------------------+
WORD[11:0] --> mash11 (-1..+2) --+--> level 0..64 --> selection --> T[63:0]   (dco_ctrl, 450 MHz)
DWA (static, synchronized) ----------------------------^ (rotated, or thermometer)

T[63:0] --> dac_unit x64 --> dac_load (rppd) --> biquad --> VCTRL (varactor wells)
                                                             |
COARSE[3:0] ---------------------------------------------> dco_core <--> coil (1 nH, Q 12)
IREF --> dco_bias --> VBP VBPC VBF VBT VBB VBG VREF             |  (AC-coupled)
         vbv_ref  --> VBV (varactor gates)                      |
                                                             cml_buf --> OUTP, OUTN (50 fF each)
```

Only `dco_core` is drawn (`layout/dco_core.tcl`, Magic, from the kit's device generators, 353 by
350 um). Every bench that carries the core simulates its extraction, with Magic's per-finger
transistors merged back into multi-finger devices and all of its capacitors kept
(`layout/merge_fingers.py`). The other blocks are simulated from their schematics with estimated
wire loads.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 31b0204
(2026-12-21, 19.1 min on 8 cores), which ran `signoff run` on both configurations at every
corner, with 8 mismatch samples at tt where a row asks for them. The core's configuration ended
SIGNOFF PASS. The models configuration ended SIGNOFF OPEN, because its switching and spur rows
are missed and stand in `signoff/pending`, so the design is not signed off. The core is drawn,
and every row whose bench carries the core (all but monotonic, filter_stability and the VBV and
noise rows) simulates its extraction; psrr judges the DAC, bias and filter on their schematics
with the extracted core as their load. The core transients take VBV from a source at the
reference's own operating point (`doc/notes/core_transient_vbv_source.md`), and VCTRL from a
source through 100 Ohm with the biquad's 69 pF output capacitor on it, as the top loads it
(`doc/notes/core_vctrl_kick.md`). The whole testbench carries the reference and the filter
themselves. Worst means the corner nearest the limit; for the overshoot rows, whose lower limit
of 0 only asks for a measured figure, the largest overshoot.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typ | 150 to 300 Hz/LSB | 200.3 Hz/LSB | tt | met, extracted core and logic |
| function_corners | at least 300 mV | 432.6 mV | ff_cold | met, extracted core and logic |
| vbv_startup | at most 40 us | 21.1 us | ss_hot | met, schematic |
| vbv_overshoot | 0 to 20% | 0.008% | ss_hot | met, schematic |
| vbv_core_overshoot | 0 to 20% | 3.4% | ff_cold | met, schematic |
| pushing | at most 35 MHz/V | 1.65 MHz/V | tt | met, extracted core |
| pushing_stretch | at most 15 MHz/V | 1.65 MHz/V | tt | met, extracted core (stretch) |
| psrr | at least 40 dB at 1 MHz | 50.9 dB | ss_cold | met, schematic with the extracted core as load |
| coverage | at least 0 MHz | 48.8 MHz | ff_cold | met, extracted core |
| fine_gain | 150 to 300 Hz/LSB | 181.9 Hz/LSB | ff_cold | met, extracted core |
| monotonic | at least 0.001 mV | 2.28 mV | ff_cold | met, schematic |
| monotonic_mismatch | at least 0.001 mV | 2.48 mV | tt, sample 6 | met, schematic |
| phase_noise | at most -108 dBc/Hz at 1 MHz | -114.5 dBc/Hz | tt, sample 4 | met, model on the extracted core |
| phase_noise_stretch | at most -115 dBc/Hz | -114.5 dBc/Hz | tt, sample 4 | missed (stretch, gates nothing) |
| supply_current | 1 to 9 mA | 7.97 mA | tt | met, extracted core |
| buffer_swing | at least 300 mV | 435 mV | ff_cold | met, extracted core |
| startup | at most 20 ns | 13.4 ns | ss_hot | met, extracted core |
| filter_stability | 0 to 20% | 3.1% | ff_cold | met, schematic |
| model_agreement | 0 to 10% | 3.0% | ss_hot | met, model against its own core transients |
| logic_bench | 0 | 0 of 217314 clocks | tt | met, RTL in Icarus against the bit-true model, DWA off, on and toggled |
| logic_reset | 0 | 0 unknown bits | tt | met, Icarus |
| logic_route | 0 | 0 violations | tt | met, the kit's stock OpenROAD flow |
| logic_slack | at least 0 ns | 0.0558 ns | slow and fast | met, 450 MHz with a 5% derate |

The project's own rows, in the same run:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| control_noise | at most -112 dBc/Hz at tt and ss_hot | -113.0 dBc/Hz | ss_hot | met, schematic, estimate from .noise |
| vbv_rejection | -2 to 2% | -0.21% | ss_cold | met, schematic |
| switching | at most 0.09% | 0.75% | ss_hot | missed, pending, schematic with the extracted core in the bench |
| spur | at most -70 dBc | -54.0 dBc | tt, sample 2 | missed, pending, model |
| core_amplitude (`signoff/dco_core.toml`) | at least 400 mV | 534 mV | ss_hot | met, extracted core, with DRC clean and LVS matched |

The four planted faults were caught in the same run: the DAC bias line bypassed to VSS fails
psrr, the DAC load drawn at half its length fails fine_gain, a bank unit drawn at the wrong size
fails LVS, and the MASH's second stage without its delay fails logic_bench. With the DAC load at
half length the model's fine gain moves with the transistors': 105.7 against 109.4 Hz/LSB at
COARSE 8 at tt, where both read about 201 without the fault (model bench on a patched scratch
copy, 2026-12-20).

Fine gain reads 212.5, 230.2, 210.1 and 181.9 Hz/LSB at tt, ss_hot, ss_cold and ff_cold, at
COARSE 7, 5, 6 and 10, and pushing 1.65, 0.45, 0.87 and 1.29 MHz/V. VCTRL's mean over a core
transient's window lies 0.44 to 0.93 mV below its source in those runs (vctrl_error_mv), because
the start-up's common-mode step is still recovering. The switching row reads 0.53, 0.75, 0.71 and
0.44% at the four corners, and the spur row -54.4 to -54.0 dBc over the 8 samples at tt, each at
220 kHz for 32 + 1/4096. Over 8 mismatch samples at tt the fine gain reads 190.9 to 206.0 Hz/LSB
and VBV 927.7 to 934.8 mV (`signoff sim signoff/gainslope_dco.toml fine_gain --corner tt
--samples 8` on aabcac6, before the core transients carried the filter's output capacitor,
`doc/notes/vbv_ref_mismatch.md`). What spread is left comes from the DAC step, which follows the
rppd sheet; `doc/notes/varactor_bias_attribution.md` takes it apart. The crossed corners are in
`doc/crossed_corners.md` (`make crossed` on 7faa5ea, also before that change). The datasheet,
`doc/datasheet.md`, is generated from this run. What is open stands in `signoff/pending`, and
`make test` prints it.

## The model

`model/dco_model.py` is the bench `model`. At each corner and mismatch sample it simulates the
circuit through signoff's header and netlist: one DC sweep of the DAC over all 65 levels, which
gives each unit's own error; the array, load and filter switching in DWA's pattern at level 32,
which gives the net charge per change (`benches/dac_switching.py`); two core transients at
COARSE 8 from levels 31 and 33; AC runs of the extracted core and buffer over VGB with the tail
on and off, the coil alone, .noise of the tank, CT and one gate; and .noise and AC of the control
path into the core. The frequency is 1/(2 pi sqrt(L C)), with the tank's C(VGB) weighted by
sin^2 over a cycle of the gates' swing at the transient's own amplitude
(`doc/notes/model_swing_weighting.md`).

The phase noise is a density at 1 MHz with the lines taken out, and the lines are judged apart.
For each of its 21 words and both settings of DWA the model runs the bit-true T over 2^20 clocks
(a resolution of 429 Hz) and adds, at every clock, the sum of the selected units' errors and the
number of units that change times the net charge per change. The record goes onto VGB through the
biquad's measured transfer and the gates' coupling. Its largest sideband from 100 kHz to 10 MHz
is `spur_dbc` (DWA on, the default) and `spur_dwa_off_dbc`. The density adds a Leeson estimate
of the tank to the control node's noise on VGB (DAC and filter, the MASH's shaped quantization,
VBV, the gate resistors) and what is left of the record near 1 MHz once its lines are out. The
noise of the clocked logic and the pair's switching are estimates, and the bench says so.
`make model` runs it at tt and plots `doc/phase_noise.png`.

The model's runs in the same CI run of 31b0204, at each corner without mismatch:

| Model, no mismatch | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Fine gain, core transients (Hz/LSB) | 204.1 | 213.1 | 187.2 | 190.5 |
| Fine gain, model (Hz/LSB) | 202.8 | 206.8 | 189.9 | 193.6 |
| gain_err_pct (%) | 0.7 | 3.0 | 1.5 | 1.6 |
| f at level 31, transients (GHz) | 1.7828 | 1.7290 | 1.7594 | 1.8375 |
| f at level 31, model (GHz) | 1.7772 | 1.7238 | 1.7494 | 1.8327 |
| Tank amplitude (mV, differential peak) | 573 | 538 | 598 | 594 |
| Kv on VGB (MHz/V) | -320 | -292 | -274 | -342 |
| Tank Q | 10.9 | 10.4 | 10.7 | 11.3 |
| Excess-noise factor F | 5.74 | 5.55 | 5.90 | 5.93 |
| Tank, Leeson (dBc/Hz) | -126.3 | -125.1 | -127.7 | -127.3 |
| Control node (dBc/Hz) | -114.9 | -113.9 | -116.8 | -116.1 |
| pn_1mhz_dbc (dBc/Hz) | -114.6 | -113.6 | -116.5 | -115.8 |
| Largest line, DWA on (dBc) | -54.2 | -50.9 | -51.9 | -56.3 |
| Largest line, DWA off (dBc) | -37.1 | -33.9 | -34.8 | -39.2 |
| Spur from 1 mV at 1 MHz on VDD (dBc) | -70.0 | -69.9 | -69.0 | -68.9 |

At tt the control node carries the phase noise. Its DAC and filter give 7.9 nV/rtHz on VGB at 1 MHz and the gate resistors 1.1 nV/rtHz.
With the lines taken out, the units' and the switching errors leave at most 0.008 nV/rtHz with
DWA and up to 2.3 nV/rtHz with the thermometer code over the 8 samples. Every sample reads -114.6
to -114.5 dBc/Hz, 6.5 dB inside the limit and about 0.5 dB short of the stretch limit of
-115 dBc/Hz. The largest line with DWA is the switching error's at 220 kHz for 32 + 1/4096,
where the count of changing units kinks at mid code, and the spur row stays pending with its
attempts. The corners' lines are printed, and the row judges the 8 samples at tt.
`doc/phase_noise.png` is plotted from the model's run at tt in the same CI run.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict SIGNOFF PASS means signed off. It also needs ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with
the packages in `requirements.txt`.

Run the whole DCO at the typical corner for one word and coarse code, with DWA on (the default,
`DWA=1`) or off (`DWA=0`):

    make typ WORD=131072 COARSE=8

A word outside 0 to 262143, a coarse code outside 0 to 15 or a DWA setting other than 0 or 1 stops
the target with a message naming the range, before anything is built or simulated. Every target
that simulates the core (typ, corners, crossed, cv, model, modes) builds the logic and the drawn
core's netlist first, so each works on a fresh clone.

Pass the tests. This builds the logic and the drawn core from source, runs the unit tests and
`signoff run` on every configuration in `signoff/`, and prints the pending list. `.ci/run`
installs what the project needs and then runs the same command.

    make test

Measured on this machine, `.ci/run` on a clean clone of 31b0204 took 19.1 min on 8 cores
(2026-12-21), within the 30 min that CI aims at. `signoff run` on the models configuration spent
16.9 min on its rows and 1.7 min on the planted faults. The whole testbench is the longest run.
It starts first at every corner, about 46 s into CI, and ends after 8 to 11 min at ss_hot, ss_cold
and ff_cold and after 13.4 min at tt, where it runs two words. A 35 ns core
transient on the extracted core takes about 4 s on one thread, one model run about 1.5 min, the
logic's flow about 2.3 min on 2 cores, and `make core` about 6 min.

| Target | What it does |
|---|---|
| `make typ` | the whole DCO on transistors at tt, the logic under d_cosim and Verilator, about 100 modulator cycles from the operating point |
| `make corners` | every bench at every corner, and the DAC, the VBV reference and the fine gain with 8 mismatch samples |
| `make crossed` | each block's shortest testbench at the four crossed corners, recorded in `doc/crossed_corners.md` |
| `make modes` | the whole circuit with DWA off at every corner, for the datasheet's table of modes (`make datasheet MODES=build/signoff/gainslope_dco.sim.modes`) |
| `make switching` | the DAC's switching error (dac_switching) at every corner and over 8 mismatch samples at tt |
| `make cv` | the gain at the control node against VGB at every corner, and `doc/varactor_cv.png` |
| `make core` | draws the core, extracts it, and runs `signoff run` on its own configuration |
| `make model` | the model at tt, and its phase-noise spectrum in `doc/phase_noise.png` |
| `make datasheet` | `doc/datasheet.md` from a finished signoff run: `make datasheet RUNDIR=build/signoff/gainslope_dco RUN="what run it was"` |
| `make logic-flow` | the logic through the kit's stock OpenROAD flow into `build/logic/flow` |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make logic` | the Verilator library of the logic for d_cosim |

## Files

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a block, the 64-unit array, the coil model and the top with its wire loads |
| `layout/` | the core's Magic script, its make fragment, the extraction's finger merge and the layout plot |
| `rtl/` | the modulator and the thermometer control in SystemVerilog, with the d_cosim wrapper |
| `flow/` | the logic's settings and constraints for the kit's stock OpenROAD flow |
| `model/` | the Python model of frequency, fine gain and phase noise, and the logic's bit-true model |
| `benches/` | ngspice testbenches and the command benches in Python |
| `signoff/` | the configurations, the locked limits, the pending list and the crossed corners |
| `doc/` | the design review, the crossed corners, design notes and plots |
| `tests/` | unit tests of the project's own measurements and scripts, and the planted faults |
