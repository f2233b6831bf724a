# dco_ctrl: MASH and unit selection

`dco_ctrl` turns the 18-bit frequency word into the 64 unit lines T[63:0] of the DAC at
450 MHz. The upper 6 bits are the DAC level, and a 1-1 MASH (`mash11`) on the lower 12 bits adds
-1 to +2 to it every clock, so the level runs from 0 to 64 and its mean is exactly
upper + word[11:0]/4096. For example, word 24\*4096+2048 gives the level sequence 24, 25, 25, 24
repeated, a mean of 24.5. T always has exactly `level` bits set. The `dwa` pin chooses which.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | 450 MHz clock |
| rst_n | 1 | in | synchronous reset, active low |
| dwa | 1 | in | 1 selects data-weighted averaging, 0 the thermometer code; static, asynchronous to clk |
| word | 18 | in | frequency word, upper code in [17:12] |
| t | 64 | out | selected units, t[i] is 1 when unit i is on, straight from flip-flops |

## Unit selection

With dwa low, T is the thermometer code, t[i] = 1 for i below the level.

With dwa high (data-weighted averaging, the product's default), T selects the `level` units that
follow the last unit used, modulo 64. A pointer p, 0 after reset, holds the first unit of the
next selection. T(n) has bits p, p+1, ..., p+level-1 (mod 64) set, and then p becomes
(p + level) mod 64. Every unit is then used equally often, so each unit's static error reaches
the output shaped by (1 - z^-1). With word 20\*4096 the selections after reset are units 0 to
19, 20 to 39, 40 to 59, then 60 to 63 with 0 to 15, and so on.

The count of units that switch between clocks differs a lot between the modes. For levels 31,
33, 32, 32 from pointer 0, 64, 63 and 64 units change with DWA, and 2, 1 and 0 with the
thermometer code.

The pin is taken through two flip-flops (dwa_meta, dwa_sync). The pointer advances only while
dwa_sync is high and is held at 0 while it is low, so with DWA off every selection starts at
unit 0 and is the thermometer code. A pin first sampled in its new state at edge k changes the
selection that reaches T at edge k + 4. When DWA is turned on, the first selection that moves
starts right after the top unit of the last thermometer code, so the rule "the units that
follow the last unit used" holds across the change too.

## Pipeline

No MASH adder carries more than 6 bits. Each 12-bit accumulator is split into two 6-bit halves,
the upper half adding one clock after the lower one with its registered carry, and the upper
input bits are delayed one clock to match. The split accumulators hold the exact state of an
unsplit MASH, so the output sequence is bit-true, only later. The MASH's y (-1 to +2) is decoded
from its carry registers and registered in dco_ctrl as the level.

| Stage | Registers | Clock after the word is sampled |
|---|---|---|
| input | word_q | 0 |
| MASH lower halves, then upper halves and carries | mash11 | 1 to 3 |
| level, upper + y held to 0..64 | level | 4 |
| selection: first unit, end unit (first + level, mod 64), wrap, and the pointer | first, end_unit, wrap, pointer | 5 |
| decode | t | 6 |

T follows the word six clocks late in both modes. The upper code waits in a 4-stage delay so
that every level pairs the upper code and the dither of the same word, which keeps the model
exact when the word changes every clock.

The selection is kept as two unit numbers rather than a rotated code, so the pointer's loop is a
single 7-bit add (pointer + level, whose carry is the wrap). The decode sets bit i to
(i >= first) xor (i >= end_unit), inverted when the selection wraps past unit 63. Level 64 gives
end_unit = first with the wrap set, which is all 64 units, and level 0 gives none. With the
pointer at 0 this is the thermometer code, so both modes share one decode. T is registered after
the decode, so nothing but its own flip-flops drives the DAC.

## Reset

While rst_n is low the MASH state is 0, the level register takes the upper code without dither,
the pointer is 0, and the selection is units 0 to upper-1. T therefore carries the thermometer
code of word[17:12] in both modes. The word still flows through the data registers, which have
no reset, so T is defined only from the seventh rising edge after power-up, when the first
sampled word has reached it, however long the reset. Reset must be held for at least 7 clocks
from power-up so that T carries the thermometer code of word[17:12] on its last clock.

After rst_n rises, the number of units on can first leave the upper code on the seventh rising
edge, since the MASH gives 0 on its first clock from state 0. With DWA on, the selection that
enters at the first edge with rst_n high starts at unit 0, and T first moves on the third edge,
when the selection after it starts at unit upper.

Upper codes 0 and 63 are outside the usable range. There the level clamps at 0 or 64 and the
mean is no longer upper + fraction.

## Simulation

- `make logic` builds `build/logic/dco_ctrl_cosim.so` for ngspice d_cosim from
  `dco_ctrl_cosim.v` with `ngspice vlnggen`. The wrapper has one input vector
  (clk, rst_n, dwa, word) and T in two 32-bit halves, because d_cosim reads back bits 32 and up
  of a wider output port as bits 0 to 31.
- `benches/logic_harness.inc` (written by `benches/logic_harness.py`) is the logic as the
  whole-circuit testbench sees it. It drives T through 1 kOhm with 50 ps edges and presets T to
  the upper code at the operating point, where d_cosim drives 0. Its parameter `dwa` (default 1)
  drives the pin.
- `model/dco_ctrl_model.py` is the bit-true model. `DcoCtrl.clock(rst_n, word, dwa)` returns T
  after each edge, with the synchronizer's two clocks, and `changed_units` counts the units that
  switch between two T words.
- `tests/logic` runs the RTL in Icarus against the model in both modes and with the pin toggled
  (static words, a new random word every clock, random reset pulses, unknown bits after reset),
  checks the count of changing units by hand, and runs the harness alone in ngspice against the
  same model with dwa at its default and at 0 (`make logic-test`).

One harness-only run of about 100 clocks, T loaded by 5 fF each, takes about 4 s. A deck can run
two transients with different words (`tran`, `alterparam word=...`, `reset`, `tran`), and both
match the model clock for clock.

## Sign-off benches

Three command benches in `benches/` feed the logic's rows of the specification. They have no
corners of their own, and each works in the run folder that signoff gives it.

| Bench | Figure | What it runs |
|---|---|---|
| `mash_bench.py` | mismatches | the RTL in Icarus (`benches/dco_ctrl_tb.sv`) against the bit-true model, clock for clock |
| `mash_reset.py` | unknown_bits | reset for 7 clocks from power-up in each mode, then unknown bits of T on the last reset clock and 200 clocks after it, and a reset pulse while DWA runs |
| `mash_flow.py` | route_violations, worst_slack_ns | the kit's stock OpenROAD flow, then OpenSTA on the routed database at the slow and fast corners, and the cells' area |

`mash_bench` runs eleven words from reset, each for the whole 8192-clock sequence of an odd
fraction, once with DWA off and once with it on: 24.5 and 40.5, 32 plus 9, 1, 4095 and 1365
4096ths, 31 + 4095/4096, the range ends 1\*4096 and 62\*4096+4095, and the clamped 4095 and
63\*4096+4095. Two more runs toggle the pin halfway, on at 32 + 1/4096 and off at
31 + 4095/4096. Stretches of 4096 clocks take a new random word every clock (DWA off, on, and
toggled after every 1 to 200 clocks) and random reset pulses of one to eight clocks (each mode).
It prints the sum of the output words that differ (0 over 217314 checked clocks), and fails when
a count is missing, unreadable or short of the clocks it planned. The run takes about a minute
on one core.

`mash_reset` also checks T on the last clock of each reset against the thermometer code of
word[17:12] itself, not the model, after power-up and after a two-clock pulse that comes while
the pointer is away from 0. It prints that count as reset_code_errors and the mismatches against
the model after each reset, and fails when either is not 0. It must really see X, so a test in
`tests/logic` runs it with reset one and two clocks short and finds 64 and 128 unknown bits.
The planted fault `tests/faults/mash_second_stage_no_delay.patch` subtracts the second stage's
carry without its delay, and `mash_bench` then counts 119064 mismatches.

## Layout flow

`flow/dco_ctrl/` drives the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) at
450 MHz. `mash_flow` runs it with every output under its run folder, and `make logic-flow` runs
the same bench into `build/logic/flow`.

| Setting | Value |
|---|---|
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired together |
| Floorplan | 230 by 230 um die, 40% utilisation at the start, 50% at the end (1168 cells besides fill, 170 of them registers) |
| Pins | T on the top edge towards the DAC, clock, reset, dwa and word on the bottom |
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
| Setup slack | 0.134 ns | 0.485 ns |
| Hold slack | 0.206 ns | 0.056 ns |
| Window of the 64 T bits | 232 ps | 78 ps |

The routed design has no violation left, and its cells take 18549 um^2 without fill. The worst
setup path is the decode, from end_unit through two comparisons and the xor into T. The worst
hold path is T itself at the fast corner (t[1]), which changes 0.155 ns after the mean edge.
The `dwa` port has a false path into the synchronizer's first flop, so the timing run lists that
flop's D pin as the one unconstrained endpoint, and the bench accepts it and nothing else.
The whole bench took 5.3 min on 2 cores while the machine was loaded by other runs, and the same
flow before DWA took 5.1 min beside it (`signoff sim signoff/gainslope_dco.toml mash_flow -j 2`,
2026-12-21). Unloaded, the flow before DWA took 2.0 to 2.3 min.

Before DWA the logic had 212 registers and 20091 um^2 of cells, because it kept the four
candidate thermometer codes in registers. The selection's first and end units replace them.

The flow stops after its final report. It writes no GDS, and neither its KLayout DRC nor its
LVS is run.
