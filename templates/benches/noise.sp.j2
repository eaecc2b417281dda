* {{ top }} input-referred differential noise in unity-gain feedback
{% include "benches/common.sp.j2" %}

* Outputs fed back to the opposite inputs, one wire through the noise input source
vsignal outp inn dc 0 ac 1
vfeedback_n outn inp 0

.control
set numdgt=8

op
{% include "benches/supply_current.sp.j2" %}

foreach phase 0 1
  alter vselect = $phase
  noise v(outp, outn) vsignal lin 1 1Meg 1Meg
  let vn_1mhz_nv = inoise_spectrum * 1e9
  print vn_1mhz_nv
end
.endc
.end
