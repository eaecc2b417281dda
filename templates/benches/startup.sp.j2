* {{ top }} start-up of the common-mode loop from a discharged cmc, clocks running
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
ireference vdd ibias {{ ibias }}
xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b {{ top }}
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* Outputs fed back to the opposite inputs
vfeedback_p outp inn 0
vfeedback_n outn inp 0

{% include "benches/clocks.sp.j2" %}

* Start with cmc discharged and nothing holding it, and the rest of the operating point from the outputs at vcm,
* since from nothing it can settle with the bias off
.ic v(xdut.cmc)=0
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }} v(xdut.vrep)={{ vrep_estimate }}

.control
set numdgt=8
tran {{ step }} {{ stop }}
let common_mode = (v(outp) + v(outn)) / 2
meas tran final_common_mode avg common_mode from={{ settle_from }} to={{ stop }}
let cm_error_mv = abs(final_common_mode - {{ vcm }}) * 1000
print cm_error_mv

* Read the vdd current at the end, once cmc has recovered from its discharged start
meas tran supply_end find i(vsupply) at={{ stop }}
{% with supply_current = "supply_end" %}{% include "benches/supply_current.sp.j2" %}{% endwith %}
.endc
.end
