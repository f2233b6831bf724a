#!/usr/bin/env python3
"""Buffer swing into 50 fF at the coarse codes that reach both ends of the band at this corner,
with the buffer tail's headroom and its output pole."""
import dcobench as bench

BAND = (1.75e9, 1.85e9)


def buffer_operating_point(corner, point):
    """Tail headroom from the operating point, and the output pole from the transfer between the
    buffer's input pins, so that the tank drops out."""
    body = f"""{bench.core_circuit(point, 8)}
ikick tn tp dc 0 ac 1m
rkick tp tn 100k
.control
save tp tn outp outn
op
let headroom = (@n.xbuffer.xtail.nsg13_lv_nmos[vds] - @n.xbuffer.xtail.nsg13_lv_nmos[vdss]) * 1e3
echo key: headroom $&headroom
ac dec 50 10meg 20g
let gain = mag((v(outp) - v(outn)) / (v(tp) - v(tn)))
let top = -1
meas ac top max gain
if top > 0
  let corner_gain = top / sqrt(2)
  let pole = -1
  meas ac pole when gain=corner_gain fall=last
  if pole > 0
    let pole_ghz = pole / 1e9
    echo key: pole $&pole_ghz
  end
end
.endc"""
    values = bench.read_values(bench.run_deck(corner, "buffer_op", body), ["headroom", "pole"])
    return values["headroom"], values["pole"]


def measure(corner):
    point, = bench.control_points(corner, [(32, corner.vdd)])
    headroom, pole = buffer_operating_point(corner, point)
    ends = [bench.nearest_coarse(corner, point, target=target) for target in BAND]
    for (code, tone, _), target in zip(ends, BAND):
        print(f"COARSE {code} nearest {target / 1e9:.2f} GHz: {tone.frequency / 1e9:.4f} GHz, "
              f"buffer output {tone.swing * 1e3:.1f} mV")
    bench.report("swing_mv", min(tone.swing for _, tone, _ in ends) * 1e3)
    bench.report("code_low_band", ends[0][0])
    bench.report("code_high_band", ends[1][0])
    bench.report("tail_headroom_mv", headroom)
    bench.report("out_pole_ghz", pole)
    bench.report("gate_error_mv", max((tone.gate_error for _, tone, _ in ends), key=abs) * 1e3)


if __name__ == "__main__":
    bench.main(measure)
