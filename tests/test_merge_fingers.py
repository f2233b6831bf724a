import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

# Three fingers of one device, the middle one flipped as Magic writes shared diffusion, a second
# device, a wiring capacitor and a resistor segment.
EXTRACTED = """* dco_core, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=16p pd=13u as=32p ps=17u w=5u l=0.13u pre_layout=0
X3 A B VSS VSS sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=2u l=1u pre_layout=0
Cw0 A B 1.5e-15
X4 A n1 VSS rppd l=19u w=0.5u
.ends cell
"""


def merged_devices(text):
    output, fingers, merged = merge_fingers.merge(text.splitlines(keepends=True))
    devices = [merge_fingers.parse_device(line) for line in output]
    return output, fingers, merged, [device for device in devices if device is not None]


def test_fingers_merge_with_areas_summed_on_each_net():
    output, fingers, merged, devices = merged_devices(EXTRACTED)
    assert (fingers, merged) == (4, 2)
    drain, gate, source, bulk, model, parameters = devices[0]
    assert (drain, gate, source, bulk, model) == ("A", "G", "B", "VSS", "sg13_lv_nmos")
    assert merge_fingers.value(parameters["w"]) == pytest.approx(15e-6)
    assert parameters["ng"] == "3"
    # net A: 1p + 8p + 16p, net B: 2p + 4p + 32p
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(25e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(38e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(27e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(29e-6)
    assert devices[1][4] == "sg13_lv_pmos" and devices[1][5]["ng"] == "1"


def test_other_elements_and_the_subcircuit_stay():
    output, _, _, _ = merged_devices(EXTRACTED)
    text = "".join(output)
    assert "Cw0 A B 1.5e-15" in text
    assert "X4 A n1 VSS rppd l=19u w=0.5u" in text
    assert text.index("Xmerged1") < text.index(".ends cell")


def test_unequal_fingers_stay_apart():
    text = EXTRACTED.replace("X2 A G B VSS sg13_lv_nmos ad=16p pd=13u as=32p ps=17u w=5u",
                             "X2 A G B VSS sg13_lv_nmos ad=16p pd=13u as=32p ps=17u w=4u")
    _, fingers, merged, _ = merged_devices(text)
    assert (fingers, merged) == (4, 3)


@pytest.mark.parametrize("line", [
    "X9 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u l=0.13u\n",
    "X9 A G B VSS sg13_lv_nmos ad=1x pd=3u as=2p ps=5u w=5u l=0.13u\n",
    "X9 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=5u l=0.13u m=2\n",
    "X9 A G B VSS sg13_lv_nmos stray w=5u l=0.13u\n",
])
def test_a_garbled_device_fails(line):
    text = EXTRACTED.replace(".ends cell", line + ".ends cell")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines(keepends=True))


def test_a_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "layout/merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell A\n.ends cell\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no sg13_lv transistor" in result.stderr
    assert not (tmp_path / "out.spice").exists()
