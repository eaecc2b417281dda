* {{ top }} supply rejection in unity-gain feedback, as the supply's gain to the output referred to the input
{% include "benches/common.sp.j2" %}

* Outputs fed back to the opposite inputs, so the output difference is the supply's input-referred share
vfeedback_p outp inn 0
vfeedback_n outn inp 0

.control
set numdgt=8
option reltol=1e-6 vntol=1e-10 abstol=1e-15

op
{% include "benches/supply_current.sp.j2" %}

foreach phase 0 1
  alter vselect = $phase
  alter vsupply acmag = 1
  ac dec 10 100 10k
  let supply_gain_db = db(v(outp) - v(outn))
  meas ac supply_gain_1khz find supply_gain_db at=1e3
  let psrr_db = -supply_gain_1khz
  print psrr_db
end
.endc
.end
