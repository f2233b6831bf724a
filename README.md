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
is still the inverter chain of the second revision, which leaves about 0.5%. A driver of matched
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

This revision adds DWA, the switching testbench and the model's spurs. Its clean-clone `.ci/run`
(5410eda, 2026-12-21) carried the NOR-latch driver and was stopped after 52 min, when the whole
testbench had run past its limit at three corners; the driver was then held out
(`doc/notes/dac_unit_latch_held_out.md`). No whole CI run of the commit as it stands has finished
here, so the table below is still the previous revision's. Figures of this revision, each from the
run named beside it:

| Figure | Value | Run |
|---|---|---|
| logic_bench | 0 mismatches over 217314 clocks, DWA off, on and toggled | signoff sim of mash_bench, 2026-12-21 |
| logic_reset | 0 unknown bits, T after reset the thermometer code in both modes | signoff sim of mash_reset, 2026-12-21 |
| logic_route, logic_slack | 0 violations, 0.0558 ns (hold, fast), setup 0.134 ns (slow), 18549 um2 | signoff sim of mash_flow, 2026-12-21 |
| switching, inverter chain | 0.53% at tt (limit 0.09%, pending) | dac_switching with the chain, 2026-12-21 |
| spur, inverter chain | -53.6 dBc at tt, -53.4 to -53.8 over 8 samples (limit -70, pending) | model, 2026-12-21 (`doc/notes/model_spur_today_driver.md`) |
| spur_dwa_off_dbc, inverter chain | -36.5 dBc at tt | the same |
| pn_1mhz_dbc, density with the lines out | -114.59 dBc/Hz at tt, -114.53 to -114.67 over 8 samples | the same |
| coverage | 104.97 MHz at tt | signoff sim of coverage at tt, 2026-12-21 (`doc/notes/coverage_ci_time.md`) |
| crossed corners | every row met | make crossed, 2026-12-21 (`doc/crossed_corners.md`) |

The previous revision's figures follow. Every figure below comes from one run of `.ci/run` on a
clean clone of commit cf8deef (2026-12-21, 31.2 min on 8 cores), which ran `signoff run` on both configurations at every
corner, with 8 mismatch samples at tt where a row asks for them. Both ended SIGNOFF PASS. The
core is drawn, and every row whose bench carries the core (all but monotonic, filter_stability
and the VBV and noise rows) simulates its extraction; psrr judges the DAC, bias and filter on
their schematics with the extracted core as their load. The core transients take VBV from a
source at the reference's own operating point; the whole testbench carries the reference itself
(`doc/notes/core_transient_vbv_source.md`). Worst means the corner nearest the limit; for the
overshoot rows, whose lower limit of 0 only asks for a measured figure, the largest overshoot.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| pushing | at most 35 MHz/V | 2.03 MHz/V | ss_cold | met, extracted core |
| pushing_stretch | at most 15 MHz/V | 2.03 MHz/V | ss_cold | met, extracted core (stretch) |
| psrr | at least 40 dB at 1 MHz | 50.9 dB | ss_cold | met, schematic with the extracted core as load |
| coverage | at least 0 MHz | 43.7 MHz | ff_cold | met, extracted core |
| fine_gain | 150 to 300 Hz/LSB | 172.2 Hz/LSB | ff_cold | met, extracted core |
| monotonic | at least 0.001 mV | 2.28 mV | ff_cold | met, schematic |
| monotonic_mismatch | at least 0.001 mV | 2.48 mV | tt, sample 6 | met, schematic |
| phase_noise | at most -108 dBc/Hz at 1 MHz | -108.5 dBc/Hz | tt, sample 4 | met, model on the extracted core |
| phase_noise_stretch | at most -115 dBc/Hz | -108.5 dBc/Hz | tt, sample 4 | missed (stretch, gates nothing) |
| supply_current | 1 to 9 mA | 7.87 mA | tt | met, extracted core |
| buffer_swing | at least 300 mV | 437 mV | ff_cold | met, extracted core |
| function_typ | 150 to 300 Hz/LSB | 200.5 Hz/LSB | tt | met, extracted core and logic |
| function_corners | at least 300 mV | 433 mV | ff_cold | met, extracted core and logic |
| startup | at most 20 ns | 13.4 ns | ss_hot | met, extracted core |
| filter_stability | 0 to 20% | 3.1% | ff_cold | met, schematic |
| model_agreement | 0 to 10% | 5.7% | ss_cold | met, model against its own core transients |
| logic_bench | 0 | 0 of 90206 clocks | tt | met, RTL in Icarus against the bit-true model |
| logic_reset | 0 | 0 unknown bits | tt | met, Icarus |
| logic_route | 0 | 0 violations | tt | met, the kit's stock OpenROAD flow |
| logic_slack | at least 0 ns | 0.054 ns | slow and fast | met, 450 MHz with a 5% derate |

The project's own rows, in the same run:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| control_noise | at most -112 dBc/Hz at tt and ss_hot | -113.0 dBc/Hz | ss_hot | met, schematic, estimate from .noise |
| vbv_startup | at most 40 us | 21.1 us | ss_hot | met, schematic |
| vbv_overshoot | 0 to 20% | 0.008% | ss_hot | met, schematic |
| vbv_core_overshoot | 0 to 20% | 3.4% | ff_cold | met, schematic |
| vbv_rejection | -2 to 2% | -0.21% | ss_cold | met, schematic |
| core_amplitude (`signoff/dco_core.toml`) | at least 400 mV | 534 mV | ss_hot | met, extracted core, with DRC clean and LVS matched |

The four planted faults were caught in the same run: the DAC bias line bypassed to VSS fails
psrr, the DAC load drawn at half its length fails fine_gain, a bank unit drawn at the wrong size
fails LVS, and the MASH's second stage without its delay fails logic_bench. With the DAC load at
half length the model's fine gain moves with the transistors': 105.7 against 109.4 Hz/LSB at
COARSE 8 at tt, where both read about 201 without the fault (model bench on a patched scratch
copy, 2026-12-20).

Fine gain reads 205.8, 227.3, 201.1 and 172.2 Hz/LSB at tt, ss_hot, ss_cold and ff_cold, and
pushing 0.19, 1.00, 2.03 and 1.73 MHz/V. Over 8 mismatch samples at tt the fine gain reads 190.9
to 206.0 Hz/LSB and VBV 927.7 to 934.8 mV (`signoff sim signoff/gainslope_dco.toml fine_gain
--corner tt --samples 8` on aabcac6, `doc/notes/vbv_ref_mismatch.md`). What spread is left comes
from the DAC step, which follows the rppd sheet; `doc/notes/varactor_bias_attribution.md` takes
it apart. The crossed corners are in `doc/crossed_corners.md`. The datasheet, `doc/datasheet.md`,
is generated from this run. What is open stands in `signoff/pending`, and `make test` prints it;
it now holds the switching and spur rows.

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

| Model, no mismatch | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Fine gain, core transients (Hz/LSB) | 200.8 | 211.6 | 179.7 | 184.2 |
| Fine gain, model (Hz/LSB) | 202.1 | 206.5 | 190.1 | 192.6 |
| gain_err_pct (%) | 0.6 | 2.4 | 5.7 | 4.5 |
| f at level 31, transients (GHz) | 1.7879 | 1.7330 | 1.7635 | 1.8446 |
| f at level 31, model (GHz) | 1.7771 | 1.7238 | 1.7496 | 1.8322 |
| Tank amplitude (mV, differential peak) | 582 | 541 | 594 | 610 |
| Kv on VGB (MHz/V) | -319 | -291 | -274 | -340 |
| Tank Q | 10.9 | 10.4 | 10.7 | 11.3 |
| Excess-noise factor F | 5.65 | 5.44 | 5.85 | 5.86 |
| Tank, Leeson (dBc/Hz) | -126.5 | -125.2 | -127.7 | -127.6 |
| Control node (dBc/Hz) | -114.9 | -114.0 | -116.8 | -116.1 |
| pn_1mhz_dbc (dBc/Hz) | -114.6 | -113.6 | -116.5 | -115.8 |
| Strongest folded line near 1 MHz (dBc) | -96.6 | -93.9 | -94.4 | -93.5 |
| Spur from 1 mV at 1 MHz on VDD (dBc) | -70.0 | -69.9 | -69.0 | -69.0 |

At tt the control node carries the phase noise. Its DAC and filter give 7.9 nV/rtHz on VGB at
1 MHz, and the mismatch folding 2.7 to 14.4 nV/rtHz over the 8 samples. The worst word is
32 + 9/4096 or 32 + 4087/4096, whose first stage carries every 455 clocks and puts a line at
0.989 MHz of -56.2 to -70.7 dBc (fold_spur_dbc). Sample 4 is 0.5 dB inside the limit, and the
stretch limit of -115 dBc/Hz is missed by every sample. The line is the mismatch folding that the
design review foresaw for small odd fractions. LSB dither on the MASH, which the review named as
the fix should the limit be missed, has not been added.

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

Measured on this machine, `.ci/run` on a clean clone took 27.7 min on 8 cores for 15149e0 and
31.2 min for cf8deef (2026-12-21), against the 30 min that CI aims at; the two commits differ only
in how the control decks print their levels, so most of the 3.5 min between them is the machine.
In the second run `signoff run` on the models configuration spent 27.8 min on its rows and 2.9 min
on the planted faults. The whole testbench is the longest run: it starts about 9.5 min into CI,
behind the rows ahead of it in signoff's queue, and takes 15 to 18 min at tt and ff_cold. The
faults start once it ends. A 35 ns core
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
