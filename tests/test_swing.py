# Output swing from the swing bench

import math
import re

import numpy as np
import pytest

from lerk_sizer import netlist, spice, swing
from lerk_sizer.swing import SwingError

# A differential stage of gain A whose output saturates as Vs tanh(A vid / Vs); its incremental gain at an output
# level v is A (1 - (v / Vs)^2), so the gain is 6 dB down where (v / Vs)^2 = 1 - 10^(-6 / 20)
BEHAVIOURAL = """
rreference ibias 0 1k
rreplica xdut.vrep 0 1k
rcontrol xdut.cmc 0 1G
eout_p outp vcm vol='1.0 * tanh(1000 * (v(inp) - v(inn)) / 2.0)'
eout_n outn vcm vol='-1.0 * tanh(1000 * (v(inp) - v(inn)) / 2.0)'
"""
SATURATION_V = 2.0


def log_of(levels, gains):
    return "".join(f"level_v = {level:g}\nlevel_gain_db = {gain:.8g}\n" for level, gain in zip(levels, gains))


def test_straight_sides_by_hand():
    print("gain falling 4 dB a volt on both sides of its peak is 6 dB down at +-1.5 V")
    levels = [round(-3 + 0.5 * step, 1) for step in range(13)]
    gains = [60 - 4 * abs(level) for level in levels]
    assert swing.differential_swing(levels, gains) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("slopes, expected", [((3.0, 6.0), 3.0), ((6.0, 3.0), 3.0), ((2.0, 12.0), 3.5)])
def test_unequal_sides_in_both_orders(slopes, expected):
    print(f"falling {slopes[0]:g} dB/V above the peak and {slopes[1]:g} dB/V below it")
    above, below = slopes
    levels = [round(-4 + 0.25 * step, 2) for step in range(33)]
    gains = [60 - above * level if level > 0 else 60 + below * level for level in levels]
    assert swing.differential_swing(levels, gains) == pytest.approx(expected, rel=1e-12)


def test_drop_just_inside_and_just_past():
    print("a gain 5.99 dB down everywhere but one end stays in the swing")
    levels = [-1.0, 0.0, 1.0, 2.0]
    gains = [50.0, 60.0, 54.01, 40.0]
    low = swing.crossing(levels, gains, 1, -1, 54.0)
    high = swing.crossing(levels, gains, 1, 1, 54.0)
    assert high == pytest.approx(1.0 + 0.01 / 14.01, rel=1e-9)
    assert low == pytest.approx(-0.6, rel=1e-9)


def test_swing_wider_than_the_sweep_fails():
    print("a gain that never falls 6 dB inside the sweep")
    with pytest.raises(SwingError, match="wider than the sweep"):
        swing.differential_swing([-1.0, 0.0, 1.0], [58.0, 60.0, 57.0])


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("level_v = 0\nlevel_gain_db = 60\nlevel_v = 1\n", "printed no gain"),
    ("level_gain_db = 60\n", "no level before it"),
    ("level_v = 0\nlevel_v = 1\nlevel_gain_db = 60\n", "printed no gain"),
    ("level_v = 0\nlevel_gain_db = sixty\n", "not a number"),
    (log_of([0.0, -1.0, 1.0], [60, 50, 50]), "do not rise"),
])
def test_garbled_output_fails(text, message):
    print(f"swing bench output case: {message}")
    with pytest.raises(SwingError, match=message):
        swing.differential_swing(*swing.read_levels(text))


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    print("no run.log from the swing bench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main() == 1
    assert "left no output" in capsys.readouterr().err


# Branch currents, which give the benches their predicted supply current
CURRENTS = {"tail": 200e-6, "output": 100e-6, "bias_branches": 80e-6, "bias": 20e-6}


def test_bench_on_a_known_gain_curve(tmp_path, kit_available):
    print("swing bench on a tanh stage, against 2 Vs sqrt(1 - 10^(-6/20))")
    sizing = {"design": "behavioural", "suffix": "", "conditions": {"output_common_mode_v": 1.65,
              "input_common_mode_v": 1.65, "bias_current_a": 20e-6, "clock_hz": 20e6, "load_f": 1e-12},
              "capacitors_f": {"refresh": 1e-12, "refresh_excess": 0.0}, "nodes_v": {"replica": 0.86},
              "currents_a": CURRENTS}
    deck = [path for path in netlist.write_benches(sizing, tmp_path / "benches") if path.stem == "swing"][0]
    # Put the behavioural stage in place of the OTA, with the values sign-off would supply
    lines = [line for line in deck.read_text().splitlines() if not line.startswith("xdut ")]
    text = "\n".join([lines[0], ".param vdd=3.3 cload=1p", BEHAVIOURAL] + lines[1:]) + "\n"
    output = spice.run(text, tmp_path / "run", name="swing")
    found = swing.differential_swing(*swing.read_levels(output))
    expected = 2 * SATURATION_V * math.sqrt(1 - 10 ** (-6 / 20))
    assert found == pytest.approx(expected, rel=0.01)

    # The closed loop would hide this: the drop is read at the held level, not in unity feedback
    assert not re.search(r"vfeedback", text)
