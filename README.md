# gainslope-dco

gainslope-dco is a 1.8 GHz digitally controlled LC oscillator for the clock-multiplier PLL of an
optical-link transceiver, on IHP SG13G2 at 1.2 V. An 18-bit frequency word sets it. The upper
6 bits select a level of a 64-unit current DAC, and a 1-1 MASH clocked at 450 MHz dithers that
level with the lower 12 bits. A gm-C biquad filters the DAC output onto the varactor control
node (VCTRL) of an NMOS cross-coupled core with a 4-bit cap_cmim coarse bank, and a CML buffer
drives the outputs.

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
WORD[11:0] --> mash11 (-1..+2) --+--> level 0..64 --> thermometer --> T[63:0]   (dco_ctrl, 450 MHz)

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 55c545a
(2026-12-20), which ran `signoff run` on every corner and, for the DAC, 8 mismatch samples. A
second clean-clone run on c1e44a6, which only changed how the whole testbench checks its
envelope, gave the same figures, and so did a third on f8cf6f4, which only merged two helpers of
the testbenches. No
block is drawn yet, so the rows that the specification holds on the extracted core are judged on
the schematic. Worst means the corner nearest the limit.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| pushing | at most 35 MHz/V | 9.35 MHz/V | ss_hot | met, schematic |
| pushing_stretch | at most 15 MHz/V | 9.35 MHz/V | ss_hot | met, schematic (stretch) |
| psrr | at least 40 dB at 1 MHz | 42.4 dB | ss_hot | met, schematic |
| coverage | at least 0 MHz | 46.1 MHz | ff_cold | met, schematic |
| fine_gain | 150 to 300 Hz/LSB | 327.0 and 128.1 Hz/LSB | ss_hot, ff_cold | missed, pending |
| monotonic | at least 0.001 mV | 4.48 mV | ff_cold | met, schematic |
| monotonic_mismatch | at least 0.001 mV | 4.68 mV | tt, sample 6 | met, schematic |
| phase_noise | at most -108 dBc/Hz | not measured | | pending, the model is not built |
| phase_noise_stretch | at most -115 dBc/Hz | not measured | | stretch |
| supply_current | 1 to 9 mA | 7.33 mA | tt | met, schematic |
| buffer_swing | at least 300 mV | 437 mV | ff_cold | met, schematic |
| function_typ | 150 to 300 Hz/LSB | 206.4 Hz/LSB | tt | met, transistors and logic |
| function_corners | at least 300 mV | 432 mV | ff_cold | met, transistors and logic |
| startup | at most 20 ns | 15.4 ns | ss_hot | met, schematic |
| filter_stability | 0 to 20% | 2.3% | ff_cold | met, schematic |
| model_agreement | at most 10% | not measured | | pending, the model is not built |
| logic_bench, logic_reset | 0 | not measured | | pending, not signoff benches yet |
| logic_route, logic_slack | 0, at least 0 ns | not measured | | pending, the flow is not built |

The fine gain spreads with the varactor's depletion slope, which is 1.3 times typical at 105 C and
about 0.75 times at -40 C. The full list of what is open, with its reasons, is `signoff/pending`,
and `make test` prints it.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict SIGNOFF PASS means signed off. It also needs ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with
the packages in `requirements.txt`.

Run the whole DCO at the typical corner for one word and coarse code:

    make typ WORD=131072 COARSE=8

Pass the tests. This builds the logic and the drawn core from source, runs the unit tests and
`signoff run` on every configuration in `signoff/`, and prints the pending list. `.ci/run`
installs what the project needs and then runs the same command.

    make test

| Target | What it does |
|---|---|
| `make typ` | the whole DCO on transistors at tt, the logic under d_cosim and Verilator, about 100 modulator cycles from the operating point |
| `make corners` | every bench at every corner, and the DAC, the VBV reference and the fine gain with 8 mismatch samples |
| `make crossed` | each block's shortest testbench at the four crossed corners, recorded in `doc/crossed_corners.md` |
| `make cv` | the gain at the control node against VGB at every corner, and `doc/varactor_cv.png` |
| `make core` | draws the core, extracts it, and runs `signoff run` on its own configuration |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make logic` | the Verilator library of the logic for d_cosim |

## Files

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a block, the 64-unit array, the coil model and the top with its wire loads |
| `layout/` | the core's Magic script, its make fragment, the extraction's finger merge and the layout plot |
| `rtl/` | the modulator and the thermometer control in SystemVerilog, with the d_cosim wrapper |
| `benches/` | ngspice testbenches and the command benches in Python |
| `signoff/` | the configurations, the locked limits, the pending list and the crossed corners |
| `doc/` | the design review, the crossed corners, design notes and plots |
| `tests/` | unit tests of the project's own measurements and scripts, and the planted faults |
