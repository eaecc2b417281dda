* {{ top }} common-mode loop gain by Middlebrook's method in the cmc wire between the core and the CMFB
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
ireference vdd ibias {{ ibias }}
xcore vdd 0 inp inn outp outn ibias cmc_core vrep {{ core }}
xcmfb vdd 0 outp outn vcm vrep cmc_cmfb phi1 phi1b phi2 phi2b {{ cmfb }}
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* Clocks held in one phase, phase 1 while vselect is 0 and phase 2 while it is 1
vselect select 0 0
ephase1 phi1 0 vol='v(vdd) * (1 - v(select))'
ephase1_bar phi1b 0 vol='v(vdd) * v(select)'
ephase2 phi2 0 vol='v(vdd) * v(select)'
ephase2_bar phi2b 0 vol='v(vdd) * (1 - v(select))'

* Hold cmc where the switching would leave it, through an inductor that opens above DC
ehold hold 0 vol='(v(outp) + v(outn)) / 2 + v(vrep) - {{ vcm }}'
lhold hold cmc_core 1T

* Refresh load of the CMFB, 1/(fclk Cr) from each output to the common mode
rrefresh_p outp vcm {{ refresh_ohm }}
rrefresh_n outn vcm {{ refresh_ohm }}

* Outputs fed back to the opposite inputs
vfeedback_p outp inn 0
vfeedback_n outn inp 0

* The cmc wire, with a voltage injection, a current injection and a current sense
vinject cmc_cmfb middle dc 0 ac 1
vsense middle cmc_core 0
iinject 0 middle dc 0 ac 0

* Start the operating point from both ends of the cmc wire and vrep at the replica's level, as the other benches do
.nodeset v(cmc_core)={{ vrep_estimate }} v(cmc_cmfb)={{ vrep_estimate }} v(vrep)={{ vrep_estimate }}

.control
set numdgt=8

op
{% include "benches/supply_current.sp.j2" %}

foreach phase 0 1
  alter vselect = $phase

  * Voltage injection, then current injection at the same break
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 20 10 10G
  let voltage_ratio = -v(cmc_cmfb) / v(middle)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 20 10 10G
  let current_ratio = -i(vinject) / i(vsense)

  * Combine both ratios into the loop gain
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac cm_gain_db find loop_db at=10
  meas ac cm_ugb_hz when loop_db=0
  meas ac loop_phase_at_ugb find loop_phase at=cm_ugb_hz
  let pm_deg = 180 + loop_phase_at_ugb
  print pm_deg
end
.endc
.end
