* {{ top }} supply current in unity-gain differential feedback
{% include "benches/common.sp.j2" %}

* Outputs fed back to the opposite inputs
vfeedback_p outp inn 0
vfeedback_n outn inp 0

.control
set numdgt=8

* Tighten the operating point, whose figures are small differences of node voltages near vcm
option reltol=1e-6 vntol=1e-10 abstol=1e-15
op

* Count the reference current too, since it is drawn from the same supply node
{% include "benches/supply_current.sp.j2" %}
.endc
.end
