# Varactor C-V and where the varactor sits on it

The core's varactor is an sg13_lv_pmos with source, drain and n-well on VCTRL and its gate on
the tank. Its capacitance depends only on VGB, the tank common mode minus VCTRL. With the p+
gate the C-V has its minimum near VGB = -0.14 V at tt (-0.12 V at ss_hot, -0.16 V at ff_cold,
-0.26 V at ss_cold). Above the minimum the device is in depletion and its capacitance rises
towards flat band near +0.9 V. Below it the channel inverts and the capacitance climbs steeply,
so the frequency would fall as VCTRL rises. The control range (VCTRL 0.1 to 0.5 V) has to stay
on the depletion side, and it has to stay there for the whole swing of the tank.

## First C-V run

With the gate at the pair's static VGS at 2.75 mA (0.50 V at tt, 0.51 V at ss_hot, 0.48 V at
ff_cold) the small-signal minimum fell at VCTRL 0.62 to 0.65 V, outside the control range.
This looked safe, but it is not where the oscillating core sits. The tank common mode in
oscillation was 0.40 V at tt, about 0.1 V below the static VGS, and the swing was 0.25 to 0.33 V
a side. The large-signal frequency then fell from VCTRL 0.29 V to 0.5 V (see
`varactor_fold_at_top.md`).

## Decision

A 66 Ohm rppd from the pair's common source to VSS lifts the tank common mode by 0.36 V. The
oscillating common mode is then 0.72 V at tt, 0.77 V at ss_hot, 0.82 V at ss_cold and 0.68 V at
ff_cold (scratch core transients, COARSE 8, VCTRL 0.29 V, 2026-12-19). We keep DC coupling. With
the gate at those levels the C-V is monotonic from VCTRL 0 V to 0.8 V at every corner, so the
minimum lies more than 0.3 V above the control range before the swing is counted.

The varactor is 1630 um wide and 0.5 um long on each side. The table gives its small-signal
values at VCTRL 0.29 V with the gate at the oscillating common mode.

| Corner | C a side | dC/dVCTRL a side |
|---|---|---|
| tt | 3.40 pF | 2.20 pF/V |
| ss_hot | 3.70 pF | 3.69 pF/V |
| ss_cold | 3.42 pF | 2.49 pF/V |
| ff_cold | 3.26 pF | 1.43 pF/V |

The large-signal check is the frequency at COARSE 0, where the swing is largest (0.62 to
0.67 V differential peak). From VCTRL 0.45 V to 0.5 V it still rises by 97 MHz/V at tt,
133 at ss_hot, 93 at ss_cold and 71 at ff_cold (scratch core transients, 2026-12-19). At tt the
gain at the control node near 0.29 V is 145 MHz/V at COARSE 8.

The capacitance budget of the tank at COARSE 8 and tt is now about 1.7 pF differential of
varactor, 3.2 pF of fixed cap_cmim, 1.9 pF of the bank and about 1 pF of pair, buffer and wiring,
for 7.8 pF with the 1 nH coil.

The slope spreads with temperature far more than the plan allowed. That is recorded in
`varactor_kv_spread.md`.

`doc/varactor_cv.png` shows the C-V per side at tt, ss_hot and ff_cold with the gate at the
final common mode (solid) and at the first cut's (dashed, minimum marked). It is made by
`doc/plot_varactor_cv.py` from the C-V runs.
