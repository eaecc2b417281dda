* {{ top }} settling of a switched-capacitor integrator after a full-scale charge transfer
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
vinput_common vin 0 {{ vin }}
ireference vdd ibias {{ ibias }}
xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b {{ top }}
cload_p outp 0 {cload}
cload_n outn 0 {cload}
{% include "benches/clocks.sp.j2" %}

* Hold cmc for the operating point only, through a switch that opens in the first picoseconds
ehold hold 0 vol='(v(outp) + v(outn)) / 2 + v(xdut.vrep) - {{ vcm }}'
shold hold xdut.cmc release 0 hold_switch
vrelease release 0 pwl(0 1 1p 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* Start the operating point from the outputs at vcm, since from nothing it can settle with the bias off
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }} v(xdut.cmc)={{ vrep_estimate }} v(xdut.vrep)={{ vrep_estimate }}

* Differential input held at the full-scale level, sampled in phase 1 and transferred in phase 2
vsignal_p signal_p vin {{ signal_half_v }}
vsignal_n signal_n vin -{{ signal_half_v }}
csample_p sample_left_p sample_right_p {{ sample_f }}
csample_n sample_left_n sample_right_n {{ sample_f }}
ssample_in_p signal_p sample_left_p phi1 0 bench_switch
ssample_in_n signal_n sample_left_n phi1 0 bench_switch
ssample_ground_p sample_right_p vin phi1 0 bench_switch
ssample_ground_n sample_right_n vin phi1 0 bench_switch
stransfer_left_p sample_left_p vin phi2 0 bench_switch
stransfer_left_n sample_left_n vin phi2 0 bench_switch
stransfer_right_p sample_right_p inn phi2 0 bench_switch
stransfer_right_n sample_right_n inp phi2 0 bench_switch
.model bench_switch sw vt={{ switch_threshold_v }} vh=0 ron=10 roff=1e15

* Integrating capacitors around the OTA, and a high resistance that sets the inputs' level at DC
cintegrate_p inn outp {{ integrate_f }}
cintegrate_n inp outn {{ integrate_f }}
rlevel_p inp vin 1e12
rlevel_n inn vin 1e12

* Reset the integrating capacitors for the operating point, through switches that open with the hold switch. An
* integrator has no feedback at DC, so without a reset the extracted block's operating point failed gmin and source
* stepping and the transient fallback left its bias off.
sreset_p inn outp release 0 hold_switch
sreset_n inp outn release 0 hold_switch

.control
set numdgt=8
tran {{ settle_step }} {{ settle_stop }}
{% with supply_current = "i(vsupply)[0]" %}{% include "benches/supply_current.sp.j2" %}{% endwith %}
let difference = v(outp) - v(outn)

* Settle within a thousandth of the step before the end of the first transfer
meas tran start_level find difference at={{ transfer_start }}
meas tran end_level find difference at={{ transfer_end }}
let band = abs(end_level - start_level) / 1000
let error = abs(difference - end_level)
meas tran settled_at when error=$&band cross=LAST from={{ transfer_start }} to={{ transfer_end }}
let ts_ns = (settled_at - {{ transfer_start }}) * 1e9
let step_v = end_level - start_level
print step_v ts_ns
.endc
.end
