* {{ top }} output swing, open loop with the output level held by a DC feedback path
{% include "benches/common.sp.j2" %}

* Feedback at DC only, through inductors, with half the differential level in each wire
vlevel level 0 0
elevel_p outp held_p vol='v(level) / 2'
lfeedback_p held_p inn 1T
elevel_n outn held_n vol='-v(level) / 2'
lfeedback_n held_n inp 1T

* Differential drive of the inputs, through capacitors that are shorts at 10 Hz
vdrive_p drive_p 0 dc 0 ac 0.5
cdrive_p drive_p inp 1
vdrive_n drive_n 0 dc 0 ac -0.5
cdrive_n drive_n inn 1

.control
set numdgt=8

* Tighten the operating point, whose figures are small differences of node voltages near vcm
option reltol=1e-6 vntol=1e-10 abstol=1e-15
op
{% include "benches/supply_current.sp.j2" %}
foreach level {{ levels }}
  alter vlevel = $level
  ac lin 1 10 10
  let level_gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))

  * Floor the gain at -240 dB, since a stage driven hard into saturation can give exactly zero
  let level_gain_db = 20 * log10(level_gain + 1e-12)
  echo "level_v = $level"
  print level_gain_db
end
.endc
.end
