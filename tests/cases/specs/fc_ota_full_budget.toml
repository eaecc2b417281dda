# Low-power folded-cascode OTA whose current budget is its supply-current row

[conditions]
cell_suffix = "_full"
load_pf = 1
supply_v = {min = 2.97, typical = 3.3, max = 3.63}
temperature_c = {min = -40, typical = 27, max = 125}
clock_mhz = 10
output_common_mode_v = 1.65
input_common_mode_v = 1.65
bias_current_ua = 10
current_budget_ma = 0.5

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 70
unit = "dB"
about = "differential open-loop gain at 10 Hz, from the loop gain of the unity-feedback differential loop"

[[spec]]
name = "unity_gain_bandwidth"
figure = "loop.ugb_mhz"
min = 40
unit = "MHz"
about = "frequency where the differential loop gain of the unity-feedback loop falls to 0 dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "180 degrees plus the phase of the differential loop gain at its 0 dB frequency"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 0.5
unit = "mA"
about = "current drawn from the vdd pin plus the bias reference current, at the operating point"

[[spec]]
name = "output_swing"
figure = "swing.vpp_diff"
min = 2.5
unit = "Vpp"
about = "differential output span over which the incremental open-loop gain stays within 6 dB of its peak"

[[spec]]
name = "offset_systematic"
figure = "offset.abs_mv"
max = 1
unit = "mV"
about = "magnitude of the input-referred differential offset without mismatch"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
about = "standard deviation of the input-referred differential offset over mismatch samples"
samples = 30
statistic = "sigma"

[[spec]]
name = "gain_prediction"
figure = "predict.gain_error_db"
max = 3
unit = "dB"
about = "magnitude of the difference between the predicted and the simulated open-loop gain"
corners = ["tt"]
reason = "the specification sets the prediction tolerance at the typical corner only"

[[spec]]
name = "bandwidth_prediction"
figure = "predict.ugb_error_pct"
max = 20
unit = "%"
about = "magnitude of the difference between the predicted and the simulated unity-gain frequency, in percent of the simulated one"
corners = ["tt"]
reason = "the specification sets the prediction tolerance at the typical corner only"

[[spec]]
name = "dc_gain_stretch"
figure = "loop.dc_gain_db"
min = 80
unit = "dB"
about = "differential open-loop gain at 10 Hz, from the loop gain of the unity-feedback differential loop"
stretch = true

[[spec]]
name = "bandwidth_stretch"
figure = "loop.ugb_mhz"
min = 60
unit = "MHz"
about = "frequency where the differential loop gain of the unity-feedback loop falls to 0 dB"
stretch = true

[[spec]]
name = "noise_1mhz"
figure = "noise.vn_1mhz_nv"
max = 30
unit = "nV/rtHz"
about = "input-referred differential voltage noise density at 1 MHz"
stretch = true

[[spec]]
name = "slew_rate"
figure = "slew.sr_v_us"
min = 60
unit = "V/us"
about = "lesser of the rising and falling differential output slew rates for a large input step"
stretch = true

[[spec]]
name = "cmfb_phase_margin"
figure = "cmloop.pm_deg"
min = 50
unit = "deg"
about = "phase margin of the common-mode feedback loop, from a probe in the loop"
stretch = true

[[spec]]
name = "area"
figure = "fc_ota_lp.area_um2"
max = 30000
unit = "um2"
about = "area of the drawn top cell"
stretch = true

[[spec]]
name = "settling_time"
figure = "settle.ts_ns"
max = 50
unit = "ns"
about = "time for the integrator output to settle within 0.1 percent after a full-scale charge transfer"
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
about = "ratio of the differential gain to the gain from vdd to the differential output, at 1 kHz"
stretch = true
samples = 30
