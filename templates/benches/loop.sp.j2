* {{ top }} loop gain by Middlebrook's method in unity-gain differential feedback
{% include "benches/common.sp.j2" %}

* Feedback wires, each with a voltage injection, a current injection and a current sense
vinject_p outp middle_p dc 0 ac 0.5
vsense_p middle_p inn 0
iinject_p 0 middle_p dc 0 ac 0
vinject_n outn middle_n dc 0 ac -0.5
vsense_n middle_n inp 0
iinject_n 0 middle_n dc 0 ac 0

.control
set numdgt=8

* Tighten the operating point, whose figures are small differences of node voltages near vcm
option reltol=1e-6 vntol=1e-10 abstol=1e-15

op
{% include "benches/supply_current.sp.j2" %}

foreach phase 0 1
  alter vselect = $phase

  * Voltage injection, then current injection at the same breaks
  alter vinject_p acmag = 0.5
  alter vinject_n acmag = -0.5
  alter iinject_p acmag = 0
  alter iinject_n acmag = 0
  ac dec 20 10 10G
  let voltage_ratio = -(v(outp) - v(outn)) / (v(middle_p) - v(middle_n))
  set voltage_plot = $curplot
  alter vinject_p acmag = 0
  alter vinject_n acmag = 0
  alter iinject_p acmag = 0.5
  alter iinject_n acmag = -0.5
  ac dec 20 10 10G
  let current_ratio = -(i(vinject_p) - i(vinject_n)) / (i(vsense_p) - i(vsense_n))

  * Combine both ratios into the loop gain
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac dc_gain_db find loop_db at=10
  meas ac ugb_hz when loop_db=0
  meas ac loop_phase_at_ugb find loop_phase at=ugb_hz
  let ugb_mhz = ugb_hz / 1e6
  let pm_deg = 180 + loop_phase_at_ugb
  print ugb_mhz pm_deg
end
.endc
.end
