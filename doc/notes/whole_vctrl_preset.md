# Whole testbench's VCTRL stepped down as the core started

In the whole circuit the biquad, not a stiff source, holds VCTRL. As the oscillation grows, the
varactors' mean charge changes with the swing. With only the gates preset, VCTRL at word 24.5 fell
from 182.6 to 172.5 mV within the first 10 ns at tt, about four DAC levels, which the filter
restores over most of a microsecond (`signoff sim signoff/gainslope_dco.toml whole --corner tt`,
2026-12-20).

The whole testbench now finds two presets for each word from short transients of the bias, core,
coil, buffer and biquad, with the biquad's input held at the DAC's operating point: the gates'
offset and a VCTRL offset, with the integrator node on its own operating point. At tt they settle
at about +101 mV and +10.7 mV in four runs. VCTRL then drifts 0.9 mV over the 111 ns window, and
the gates' mean lies 0.4 mV from VBV (same bench, later run).
