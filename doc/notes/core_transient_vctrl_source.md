# Core transients read low through a 20k control source

The command benches first drove VCTRL from the operating point's voltage through 20 kOhm, a
guess at the biquad's output resistance. The start-up shifts the tank's common mode, and the
varactors (about 7 pF on VCTRL) carry that step into the control node. Through 20 kOhm VCTRL
fell from 0.29 to 0.22 V and needed microseconds to come back, so a 35 ns run read about 7 MHz
low while its envelope already passed the 0.2% test (oscillator core transients, tt,
2026-12-19).

In the circuit the biquad's loop holds VCTRL at its operating point at DC, and its 69 pF output
capacitor holds it at the tank's frequencies. The core transients now take VCTRL through 100
Ohm, which stands for the loop, and carry that capacitor on VCTRL. The same runs showed that a 1
kOhm series resistor on the coarse pins moves f by about 0.7 MHz, so every bench drives those
pins through 1 kOhm.

The fine-gain bench showed the same fault. Through 20 kOhm it read 265 Hz/LSB at tt, against 203
Hz/LSB from the whole circuit with its real filter. Through 100 Ohm, before the capacitor was
added, it read 211 Hz/LSB at COARSE 8, within 4% of the whole circuit (`signoff sim ...
fine_gain --corner tt` and `... whole --corner tt`, 2026-12-20).
