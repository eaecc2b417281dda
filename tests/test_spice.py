# ngspice runner and the pair sweep

import os
import pathlib
import subprocess
import sys

import pytest

from lerk_sizer import pair_sweep, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

MISSING_VECTOR = """\
* asks for a quantity that the model lacks
.lib cornerMOShv.lib mos_tt
vgate gate 0 1.0
vdrain drain 0 1.0
xm drain gate 0 0 sg13_hv_nmos w=5u l=1u ng=1
.control
op
print @n.xm.nsg13_hv_nmos[vdsat]
.endc
.end
"""


def test_missing_quantity_fails_despite_exit_code(tmp_path, kit_available):
    print("deck that asks for vdsat, which PSP 103 calls vdss")
    with pytest.raises(spice.SpiceError, match="no such parameter vdsat"):
        spice.run(MISSING_VECTOR, tmp_path)


def test_an_ignored_instance_line_fails(tmp_path, kit_available):
    print("deck with a capacitor of no value, which ngspice drops with a warning")
    deck = "* dropped capacitor\nvsource a 0 1\nrload a 0 1k\ncdropped a 0\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ignored"):
        spice.run(deck, tmp_path)


def test_values_need_each_name_once():
    print("name = number parsing")
    assert spice.values("gain = 12.5\nphase = -3e1\n", ["gain", "phase"]) == {"gain": 12.5, "phase": -30.0}
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values("gain = 12.5\n", ["phase"])
    with pytest.raises(spice.SpiceError, match="found 2"):
        spice.values("gain = 1\ngain = 2\n", ["gain"])
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values("gain = twelve\n", ["gain"])


def test_one_thread_in_the_run_folder(tmp_path, kit_available):
    print("run folder .spiceinit")
    spice.prepare(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_sweep_gm_agrees_with_the_model(tmp_path, kit_available):
    # The sweep's gm is a numerical derivative; the model's own gm at the found bias is the second simulation
    print("pair sweep of a 420/0.45 um pair device at 274 uA against the model's operating point")
    pair = {"length_um": 0.45, "finger_width_um": 5.0, "fingers_per_unit": 21, "units": 4, "drain_current_ua": 274.0}
    row = pair_sweep.measure_pair("fc_ota", pair, tmp_path)
    assert row["op_current_ua"] == pytest.approx(row["current_ua"], rel=0.01)
    assert row["sweep_gm_ms"] == pytest.approx(row["op_gm_ms"], rel=0.01)


def test_offset_sigma_against_a_hand_calculation():
    # sqrt(2) * sqrt(4.5^2 + (4 / 12)^2) / sqrt(160 * 0.45) = 0.7521 mV
    print("pair offset sigma at W/L = 160/0.45 um and gm/ID = 12")
    assert pair_sweep.offset_sigma_mv(160, 0.45, 12, 4.5e-3, 4e-3) == pytest.approx(0.7521, rel=0.001)


def test_kit_mismatch_coefficients_are_read(kit_available):
    print("kit's PMOS mismatch coefficients")
    threshold, factor = pair_sweep.mismatch_coefficients()
    assert 1e-3 < threshold < 1e-2
    assert 1e-3 < factor < 1e-2


def test_workers_follow_the_affinity():
    print("workers of a process that taskset holds to one core")
    command = ["taskset", "-c", str(min(os.sched_getaffinity(0))), sys.executable, "-c",
               "from lerk_sizer import spice; print(spice.workers_available())"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "1"
    assert spice.workers_available() == len(os.sched_getaffinity(0))
