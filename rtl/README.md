# dco_ctrl: MASH and thermometer control

`dco_ctrl` turns the 18-bit frequency word into the 64 thermometer lines T[63:0] of the DAC at
450 MHz. The upper 6 bits are the DAC level, and a 1-1 MASH (`mash11`) on the lower 12 bits adds
-1 to +2 to it every clock, so the level runs from 0 to 64 and its mean is exactly
upper + word[11:0]/4096. For example, word 24\*4096+2048 gives the level sequence 24, 25, 25, 24
repeated, a mean of 24.5.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | 450 MHz clock |
| rst_n | 1 | in | synchronous reset, active low |
| word | 18 | in | frequency word, upper code in [17:12] |
| t | 64 | out | thermometer code, t[i] is 1 for i below the level, straight from flip-flops |

## Pipeline

No adder carries more than 6 bits. Each 12-bit MASH accumulator is split into two 6-bit halves,
the upper half adding one clock after the lower one with its registered carry, and the upper
input bits are delayed one clock to match. The split accumulators hold the exact state of an
unsplit MASH, so the output sequence is bit-true, only later.

| Stage | Registers | Clock after the word is sampled |
|---|---|---|
| input | word_q | 0 |
| MASH lower halves, then upper halves and carries | mash11 | 1 to 3 |
| y | mash11.y | 4 |
| one-hot select, and the four clamped codes of upper-1 to upper+2 | select, code | 5 |
| 4:1 mux per line | t | 6 |

The upper code waits in a 4-stage delay so that every level pairs the upper code and the dither
of the same word, which keeps the model exact when the word changes every clock. Because the
codes are computed a clock ahead and T is registered after the mux, select skew never reaches
the DAC as a glitch.

## Reset

While rst_n is low the MASH state is 0, the select picks upper+0, and the word still flows
through the data registers. After 6 clocks of reset T carries the thermometer code of
word[17:12]. After rst_n rises, T can first leave that code on the seventh rising edge, since
the MASH gives 0 on its first clock from state 0. The data registers have no reset, so nothing
is defined before those 6 clocks.

Upper codes 0 and 63 are outside the usable range. There the level clamps at 0 or 64 and the
mean is no longer upper + fraction.

## Simulation

- `make logic` builds `build/logic/dco_ctrl_cosim.so` for ngspice d_cosim from
  `dco_ctrl_cosim.v` with `ngspice vlnggen`. The wrapper has one input vector
  (clk, rst_n, word) and T in two 32-bit halves, because d_cosim reads back bits 32 and up of a
  wider output port as bits 0 to 31.
- `benches/logic_harness.inc` (written by `benches/logic_harness.py`) is the logic as the
  whole-circuit testbench sees it. It drives T through 1 kOhm with 50 ps edges and presets T to
  the upper code at the operating point, where d_cosim drives 0.
- `tests/logic` runs the RTL in Icarus against a bit-true Python model (static words, a new
  random word every clock, random reset pulses, unknown bits after reset) and the harness alone
  in ngspice against the same model (`make logic-test`).

One harness-only run of about 100 clocks, T loaded by 5 fF each, takes about 4 s. A deck can run
two transients with different words (`tran`, `alterparam word=...`, `reset`, `tran`), and both
match the model clock for clock.
