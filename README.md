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

```
WORD[17:12] ---------------------+
WORD[11:0] --> mash11 (-1..+2) --+--> level 0..64 --> thermometer --> T[63:0]   (dco_ctrl, 450 MHz)

T[63:0] --> dac_unit x64 --> dac_load (rppd) --> biquad --> VCTRL
                                                             |
COARSE[3:0] ---------------------------------------------> dco_core <--> coil (1 nH, Q 12)
IREF --> dco_bias --> VBP VBPC VBF VBT VBB VBG VREF             |  (AC-coupled)
                                                             cml_buf --> OUTP, OUTN (50 fF each)
```

## Results

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict SIGNOFF PASS means signed off. It also needs ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with the packages in
`requirements.txt`.

Run the whole DCO at the typical corner for one word and coarse code:

    make typ WORD=131072 COARSE=8

Pass the tests. This builds the logic from source, runs the unit tests and `signoff run` on
every configuration in `signoff/`, and prints the pending list. `.ci/run` installs what the
project needs and then runs the same command.

    make test

WALL_TIMES

| Target | What it does |
|---|---|
| `make typ` | the whole DCO on transistors at tt, the logic under d_cosim and Verilator, about 100 modulator cycles from the operating point |
| `make corners` | every bench at every corner, and the DAC with 8 mismatch samples |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make logic` | the Verilator library of the logic for d_cosim |

## Files

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a block, the 64-unit array, the coil model and the top with its wire loads |
| `rtl/` | the modulator and the thermometer control in SystemVerilog, with the d_cosim wrapper |
| `benches/` | ngspice testbenches and the command benches in Python |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and plots |
| `tests/` | unit tests of the project's own measurements and scripts |
