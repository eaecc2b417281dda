# Benches on behavioural stages with known answers

import math
import re

import pytest

from lerk_sizer import netlist, spice

BOLTZMANN = 1.380649e-23

# The stage has gm, an output resistance to vcm on each side, and nodes where the OTA's cmc and vrep would be
GM = 1e-3
OUTPUT_OHM = 10e6
LOAD_F = 1e-12
LIMIT_A = 100e-6
NOISE_OHM = 1e3

# Gate capacitance at each input, which the loop puts on the opposite output and which gives the probe's
# current injection somewhere to go
INPUT_F = 10e-15

def transconductor(limit):
    return f"""
rreference ibias 0 1k
rreplica xdut.vrep 0 1k
rcontrol xdut.cmc 0 1G
gout_p vcm outp cur='{limit} * tanh({GM} * (v(inp_inner) - v(inn)) / (2 * {limit}))'
gout_n outn vcm cur='{limit} * tanh({GM} * (v(inp_inner) - v(inn)) / (2 * {limit}))'
rout_p outp vcm {OUTPUT_OHM:g}
rout_n outn vcm {OUTPUT_OHM:g}
cinput_p inp_inner 0 {INPUT_F:g}
cinput_n inn 0 {INPUT_F:g}
"""


TRANSCONDUCTOR = transconductor(LIMIT_A)

# Refresh load of 1/(1 MHz x 1 fF) = 1 Gohm, far above the output resistance
SIZING = {"design": "behavioural", "suffix": "", "capacitors_f": {"refresh": 1e-15, "refresh_excess": 0.0},
          "nodes_v": {"replica": 0.86},
          "currents_a": {"tail": 200e-6, "output": 100e-6, "bias_branches": 80e-6, "bias": 20e-6},
          "conditions": {"output_common_mode_v": 1.65, "input_common_mode_v": 1.65, "bias_current_a": 20e-6,
                         "clock_hz": 1e6, "load_f": LOAD_F}}


def bench(tmp_path, name, input_ohm=0.0, limit=LIMIT_A, offset_v=0.0):
    # Render one bench and put the behavioural stage in place of the OTA, with sign-off's values
    path = [path for path in netlist.write_benches(SIZING, tmp_path / "benches") if path.stem == name][0]
    lines = [line for line in path.read_text().splitlines() if not line.startswith("xdut ")]
    stage = transconductor(limit) + (f"rinput inp inp_inner {input_ohm:g}\n" if input_ohm else
                                      f"vinput inp inp_inner {offset_v:g}\n")
    text = "\n".join([lines[0], f".param vdd=3.3 cload={LOAD_F:g}", stage] + lines[1:]) + "\n"
    return spice.run(text, tmp_path / name, name=name)


def values(output, name):
    return [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)]


def open_loop(tmp_path):
    # Drive the same stage open loop, with its load and the bench's refresh load, and read its gain
    text = f"""* open-loop gain of the behavioural stage
vreference vcm 0 1.65
{TRANSCONDUCTOR}
vinput inp inp_inner 0
vdrive_p inp vcm dc 0 ac 0.5
vdrive_n inn vcm dc 0 ac -0.5
cload_p outp 0 {LOAD_F:g}
cload_n outn 0 {LOAD_F:g}
rrefresh_p outp vcm 1e9
rrefresh_n outn vcm 1e9
cgate_p outp 0 {INPUT_F:g}
cgate_n outn 0 {INPUT_F:g}
.control
ac dec 20 10 10G
let gain_db = db(v(outp) - v(outn))
meas ac open_gain_db find gain_db at=10
meas ac open_ugb_hz when gain_db=0
.endc
.end
"""
    output = spice.run(text, tmp_path / "open", name="open")
    return values(output, "open_gain_db")[0], values(output, "open_ugb_hz")[0]


def test_loop_probe_against_open_loop_and_hand(tmp_path, kit_available):
    print("Middlebrook probe on a gm stage against its open-loop gain and a hand calculation")
    output = bench(tmp_path, "loop")
    gains, bandwidths, margins = values(output, "dc_gain_db"), values(output, "ugb_mhz"), values(output, "pm_deg")
    assert len(gains) == len(bandwidths) == len(margins) == 2

    # gm (ro || 1 Gohm) = 1 mS x 9.90 Mohm, unity gain near gm / (2 pi C) = 157.6 MHz with one pole of
    # 1 pF and an input gate of 10 fF on each output
    resistance = 1 / (1 / OUTPUT_OHM + 1 / 1e9)
    gain = GM * resistance
    bandwidth = math.sqrt(gain ** 2 - 1) / (2 * math.pi * resistance * (LOAD_F + INPUT_F)) / 1e6
    open_gain, open_bandwidth = open_loop(tmp_path)
    for loop_gain, loop_bandwidth, margin in zip(gains, bandwidths, margins):
        assert loop_gain == pytest.approx(20 * math.log10(gain), abs=0.05)
        assert loop_gain == pytest.approx(open_gain, abs=0.05)
        assert loop_bandwidth == pytest.approx(bandwidth, rel=0.01)
        assert loop_bandwidth == pytest.approx(open_bandwidth / 1e6, rel=0.01)
        assert margin == pytest.approx(90.0, abs=1.0)


def test_noise_against_a_resistor(tmp_path, kit_available):
    print("noise bench on a gm stage with 1 kohm at its input, against sqrt(4 k T R)")
    output = bench(tmp_path, "noise", input_ohm=NOISE_OHM)
    found = values(output, "vn_1mhz_nv")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * NOISE_OHM) * 1e9
    assert len(found) == 2
    for value in found:
        assert value == pytest.approx(expected, rel=0.03)


def test_slew_against_current_over_load(tmp_path, kit_available):
    print("slew bench on a stage limited to 100 uA a side, against 2 I / C differential")
    output = bench(tmp_path, "slew")
    found = values(output, "sr_v_us")
    assert len(found) == 1

    # Each side moves at I / C, so the output difference moves at 2 x 100 uA / 1 pF = 200 V/us
    assert found[0] == pytest.approx(2 * LIMIT_A / LOAD_F / 1e6, rel=0.05)
    assert values(output, "rising_v_us")[0] == pytest.approx(values(output, "falling_v_us")[0], rel=0.05)


def test_settling_against_one_pole(tmp_path, kit_available):
    print("settle bench on a linear gm stage, against tau ln(error at the switch instant over the band)")
    output = bench(tmp_path, "settle", limit=1.0)
    found = values(output, "ts_ns")
    assert len(found) == 1

    # The inverting input is a capacitive node, so it follows the output and the loop has one pole,
    # tau = (CL + Cf (1 - beta)) / (gm beta + 1 / ro) with beta = Cf / (Cf + Cs + Cin)
    sample, integrate = 0.5 * LOAD_F, LOAD_F
    beta = integrate / (integrate + sample + INPUT_F)
    tau = (LOAD_F + integrate * (1 - beta)) / (GM * beta + 1 / OUTPUT_OHM)

    # At the switch instant the 1 V step on the sampling capacitor divides onto the input and output nodes
    # of each half, and the output then settles from there to Cs / Cf of the step
    half = 1.0
    jump_input = -sample * half / (sample + INPUT_F + integrate - integrate ** 2 / (LOAD_F + integrate))
    jump_output = integrate * jump_input / (LOAD_F + integrate)
    final = sample / integrate * half
    expected = tau * math.log((final - jump_output) / (final / 1000)) * 1e9
    assert found[0] == pytest.approx(expected, rel=0.05)


def test_clocked_gain_against_gm_ro(tmp_path, kit_available):
    print("clocked gain bench on a gm stage with no CMFB, against gm ro")
    output = bench(tmp_path, "clocked_gain")
    earlier, last = values(output, "earlier_gain_db"), values(output, "clocked_gain_db")
    assert len(earlier) == len(last) == 1

    # 1 mS x 10 Mohm = 10000, or 80 dB, with nothing switching at the outputs
    assert last[0] == pytest.approx(20 * math.log10(GM * OUTPUT_OHM), abs=0.05)
    assert earlier[0] == pytest.approx(last[0], abs=0.01)


@pytest.mark.parametrize("offset_v", [30e-6, -30e-6])
def test_clocked_gain_leaves_out_the_offset(tmp_path, kit_available, offset_v):
    print(f"clocked gain bench on the gm stage with {offset_v * 1e6:+.0f} uV of input offset, against gm ro")
    output = bench(tmp_path, "clocked_gain", offset_v=offset_v)
    last = values(output, "clocked_gain_db")
    assert last[0] == pytest.approx(20 * math.log10(GM * OUTPUT_OHM), abs=0.05)

    # The first half alone reads the offset as part of the 20 uV input difference, far from gm ro
    first = values(output, "first_last_difference")[0] / values(output, "first_last_error")[0]
    assert abs(20 * math.log10(abs(first)) - 80) > 3
