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
through the data registers. The data registers have no reset, so T is defined only from the
seventh rising edge after power-up, when the first sampled word has reached it, however long the
reset. Reset must be held for at least 7 clocks from power-up so that T carries the thermometer
code of word[17:12] on its last clock. After rst_n rises, T can first leave that code on the
seventh rising edge, since the MASH gives 0 on its first clock from state 0.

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

## Sign-off benches

Three command benches in `benches/` feed the logic's rows of the specification. They have no
corners of their own, and each works in the run folder that signoff gives it.

| Bench | Figure | What it runs |
|---|---|---|
| `mash_bench.py` | mismatches | the RTL in Icarus (`benches/dco_ctrl_tb.sv`) against the bit-true model, clock for clock |
| `mash_reset.py` | unknown_bits | reset for 7 clocks from power-up, then unknown bits of T on the last reset clock and 200 clocks after it |
| `mash_flow.py` | route_violations, worst_slack_ns | the kit's stock OpenROAD flow, then OpenSTA on the routed database at the slow and fast corners |

`mash_bench` runs ten words from reset, each for the whole 8192-clock sequence of an odd
fraction: 24.5 and 40.5, 32 plus 9, 1, 4095 and 1365 4096ths, the range ends 1\*4096 and
62\*4096+4095, and the clamped 4095 and 63\*4096+4095. Two more stretches of 4096 clocks take a
new random word every clock and random reset pulses of one to eight clocks. It prints the sum of
the output words that differ (0 over 90206 checked clocks), and fails when a count is missing,
unreadable or short of the clocks it planned. `mash_reset` must really see X, so a test in
`tests/logic` runs it with reset one and two clocks short and finds 64 and 128 unknown bits.
The planted fault `tests/faults/mash_second_stage_no_delay.patch` subtracts the second stage's
carry without its delay, and `mash_bench` then counts 41364 mismatches.

## Layout flow

`flow/dco_ctrl/` drives the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) at
450 MHz. `mash_flow` runs it with every output under its run folder, and `make logic-flow` runs
the same bench into `build/logic/flow`.

| Setting | Value |
|---|---|
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired together |
| Floorplan | 231 by 231 um die, 40% utilisation at the start, 53% at the end (1163 cells besides fill, 212 of them registers) |
| Pins | T on the top edge towards the DAC, clock, reset and word on the bottom |
| Clock tree | clusters of 8 at most, for the Liberty fanout limit, and buffers every 100 um |
| Derate | 5% early and late on every cell and net, clock uncertainty 0.1 ns setup and 0.05 ns hold |
| Repair | after the tree, through POST_CTS_TCL, with 0.05 ns setup and hold margins |
| Tracks | 0.48 by 0.42 um on Metal1 to Metal5, on the cells' grid, and a global routing adjustment of 0.3 |
| Fill | fill cells only, no decaps, placed before detailed routing |

Before the tree is built the port delays count from the clock edge at `clk`. Once it is built,
they count from the register clock pin whose arrival lies nearest the mean, so the tree's
insertion delay (0.5 ns slow, 0.2 ns fast) stays out of the port budgets. The skew constraint is
a window on T: every bit must change between 0.05 and 0.8 ns after that mean edge, at both
corners. The flow's timing repair holds every T path to that window at both corners, so a bit
that falls outside it is sized or buffered until it is back inside.

The slack comes from one OpenSTA session for each corner on the final database, with its own
extraction from the flow's RCX rules, scaled by 1.11 at the slow corner and 0.89 at the fast one
for max and min RC. It also prints the window in which the 64 bits actually change.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 0.098 ns | 0.496 ns |
| Hold slack | 0.207 ns | 0.054 ns |
| Window of the 64 T bits | 182 ps | 69 ps |

The routed design has no violation left. The worst setup path runs through the upper half of
the MASH's first accumulator (sum1_high to carry1). The worst hold path is T itself at the fast
corner (t[37]), which changes 0.15 ns after the mean edge. The whole bench, flow and timing,
took 2.0 to 2.3 min on 2 cores in four runs on this machine, with the same figures each time
(`signoff sim` and `make logic-flow`, 2026-12-20).

The flow stops after its final report. It writes no GDS, and neither its KLayout DRC nor its
LVS is run.
