* {{ top }} input-referred offset in unity-gain differential feedback
{% include "benches/common.sp.j2" %}

* Outputs fed back to the opposite inputs, so the output difference is the offset
vfeedback_p outp inn 0
vfeedback_n outn inp 0

.control
set numdgt=8

* Tighten the operating point, whose figures are small differences of node voltages near vcm
option reltol=1e-6 vntol=1e-10 abstol=1e-15
op
{% include "benches/supply_current.sp.j2" %}
let vos_mv = (v(outp) - v(outn)) * 1000
let abs_mv = abs(vos_mv)
print abs_mv vos_mv
.endc
.end
