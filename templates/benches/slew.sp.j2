* {{ top }} slew rate in unity-gain feedback for a large differential step, clocks running
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
ireference vdd ibias {{ ibias }}
xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b {{ top }}
cload_p outp 0 {cload}
cload_n outn 0 {cload}
{% include "benches/clocks.sp.j2" %}

* Hold cmc for the operating point only, through a switch that opens in the first picoseconds, since an
* inductor here would turn femtoamps at cmc into volts
ehold hold 0 vol='(v(outp) + v(outn)) / 2 + v(xdut.vrep) - {{ vcm }}'
shold hold xdut.cmc release 0 hold_switch
vrelease release 0 pwl(0 1 1p 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* Start the operating point from the outputs at vcm, since from nothing it can settle with the bias off
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }} v(xdut.cmc)={{ vrep_estimate }} v(xdut.vrep)={{ vrep_estimate }}

* Outputs fed back to the opposite inputs, with a differential step of {{ step_v }} V in one wire
vstep outp inn pulse(0 {{ step_v }} {{ step_delay }} 0.1n 0.1n {{ step_width }} {{ step_period }})
vfeedback_n outn inp 0

.control
set numdgt=8
tran {{ slew_step }} {{ slew_stop }}
{% with supply_current = "i(vsupply)[0]" %}{% include "benches/supply_current.sp.j2" %}{% endwith %}
let difference = v(outp) - v(outn)

* Keep cmc inside the rails once the hold switch has opened
meas tran cmc_low min v(xdut.cmc) from={{ step_delay }} to={{ slew_stop }}
meas tran cmc_high max v(xdut.cmc) from={{ step_delay }} to={{ slew_stop }}
meas tran supply_level find v(vdd) at={{ step_delay }}
let cmc_rail_margin_v = supply_level - cmc_high
if cmc_low < cmc_rail_margin_v
  let cmc_rail_margin_v = cmc_low
end
print cmc_rail_margin_v

* Time the middle half of each edge of the output difference
meas tran start_level find difference at={{ step_delay }}
meas tran end_level find difference at={{ falling_at }}
let span = end_level - start_level
let lower = start_level + span / 4
let upper = start_level + 3 * span / 4
meas tran rising_time trig difference val=$&lower cross=1 targ difference val=$&upper cross=1
meas tran falling_time trig difference val=$&upper cross=2 targ difference val=$&lower cross=2
let rising_v_us = abs(span) / 2 / rising_time / 1e6
let falling_v_us = abs(span) / 2 / falling_time / 1e6
let sr_v_us = falling_v_us
if rising_v_us < falling_v_us
  let sr_v_us = rising_v_us
end

* Print the slew only where the output difference took at least nine tenths of the step
if abs(span) >= {{ step_v }} * 0.9
  print rising_v_us falling_v_us sr_v_us
else
  print span
end
.endc
.end
