# DAC unit: the two-inverter driver delivers less charge on every change

In the second revision's `dac_unit` the OUT switch's gate (dn) is one inverter from D and the DUMP
switch's gate (dp) a second inverter from dn. On a rise of D, dn falls and both switches are on
for one inverter delay. On a fall, dn rises first and both are off until dp falls, so com charges
up and that charge goes to DUMP. The two hand-overs are not mirror images, and OUT loses charge on
every change whichever way it goes.

The switching testbench measures it on the 64 units, bias, load and filter, driven in DWA's
pattern through 50 ps edges and 1 kOhm. At tt:

| Driver | net16_pct | net32_pct | idd_switching_ma | idd_static_ma |
|---|---|---|---|---|
| two inverters (second revision) | -0.469 | -0.528 | 0.474 | 0.319 |
| NOR latch (held out, see below) | +0.027 | -0.060 | 0.562 | 0.319 |

The first row is six times the 0.09% that DWA allows (`signoff sim signoff/gainslope_dco.toml
dac_switching --corner tt -j 1`, 2026-12-21, on a scratch copy with
`tests/faults/dac_unit_inverter_chain.patch` applied). The crossing time of dn and dp alone does
not show the fault. It reads 52.2 ps after a rise and 52.4 ps after a fall, but dn and dp cross
at 0.20 V on a rise and at 1.01 V on a fall.

The new driver turns each switch on through the NMOS of its own NOR gate, from a rising request,
and turns the other switch off through the series PMOS of the other NOR once the first gate has
fallen. The two hand-overs then run through mirrored devices, the pair is never off together,
and dn and dp cross between 0.04 and 0.08 V. The request for OUT passes two inverters and the
request for DUMP one inverter behind an always-on transmission gate, whose length sets the
balance. The note "DAC unit: the steering pair's own share follows the level" says why it is not
balanced for zero. The drivers add 0.23 to 0.26 mA at level 32, where 64 units change each clock.

## At the four corners

| Corner | net16_pct | net32_pct | net_pct | Drivers' current at level 32 (mA) | dn and dp cross after a rise, a fall (ps) |
|---|---|---|---|---|---|
| tt | +0.027 | -0.060 | 0.060 | 0.243 | 134.8, 137.4 |
| ss_hot | +0.065 | -0.045 | 0.065 | 0.228 | 189.4, 194.2 |
| ss_cold | +0.031 | -0.080 | 0.080 | 0.228 | 180.9, 184.3 |
| ff_cold | +0.004 | -0.070 | 0.070 | 0.260 | 99.7, 101.3 |

Each row is `signoff sim signoff/gainslope_dco.toml dac_switching --corner CORNER -j 1`
(2026-12-21), and each took 5 to 6 min with another run beside it. The drivers' current is
idd_switching_ma less idd_static_ma. With the new unit, `signoff sim signoff/gainslope_dco.toml
dac_levels psrr --corner tt` reads min_step_mv = 2.505 and rejection_db = 53.43, as before, and
2.466 to 2.552 mV over the 8 mismatch samples. The samples differ from the second revision's
(2.477 at worst), which we take to be the unit's extra devices changing the sequence of draws.

## What did not work

These came from a scratch testbench of one unit with OUT and DUMP held at 0.2 and 0.09 V (their
levels at 32), toggled every clock, at the four corners.

- A transmission gate and an inverter as phase splitter, with a weak cross-coupled latch and two
  output inverters, read -0.14% to -0.31%. The latch did not pull the two paths together, and the
  turn-on of the DUMP switch came 7 ps after that of the OUT switch.
- Two plain paths of equal delay (one inverter with a weak PMOS against two inverters) balanced the
  turn-on within 4 ps, but the turn-off then differed by 37 to 85 ps, and the figure spread from
  -0.27% at ff_cold to +0.38% at ss_hot. Feeding the turn-off back from the other gate (the NOR
  latch) fixed that.
- A single latch pushed from one side only flipped one stage late on a fall, +0.8% to +11%.
- With the transmission gate behind the first inverter, where its input edge is sharp, the figure
  spread by 0.2% over the corners. With the gate on the line itself, and the first inverter
  lengthened to 0.17 um so that both second-stage inputs see edges of similar slope, it spread by
  0.03% to 0.06%.
- A longer pass gate with a wider first inverter, whose threshold then sits near VDD/2 at
  0.17 um, spread by 0.10%, because the pass gate slows most at ss_hot. The first inverter's
  threshold therefore stays 12 to 41 mV under VDD/2, and the pass gate's length absorbs it.

## Held out

The NOR latch did not land. With it the whole testbench ran past its time limit at three corners
in CI ("The NOR-latch driver was held out of the product"), so `dac_unit` keeps the two inverters
and the switching row is pending. The corner figures above are the latch's.
