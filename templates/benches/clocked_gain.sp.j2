* {{ top }} low-frequency loop gain in a clocked transient, the refresh capacitors switching
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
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

* Start the operating point from the outputs at vcm, since from nothing it can settle with the bias off. Keep
* the outputs in it, because with cmc and vrep alone the transient failed at its first time step
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }} v(xdut.cmc)={{ vrep_estimate }} v(xdut.vrep)={{ vrep_estimate }}

* Outputs fed back to the opposite inputs through equal and opposite sources, so that the output difference
* settles just short of their sum and the input difference is what the loop gain leaves. The sources change sign
* halfway, and the gain comes from the change between the halves, which leaves out the block's own offset. On the
* extracted block that offset is as large as the input difference.
vdrive_p outp inn pwl(0 {{ gain_drive_v }} {{ gain_half }} {{ gain_drive_v }} {{ gain_flipped }} -{{ gain_drive_v }})
vdrive_n outn inp pwl(0 -{{ gain_drive_v }} {{ gain_half }} -{{ gain_drive_v }} {{ gain_flipped }} {{ gain_drive_v }})

.control
set numdgt=8

* Tighten the voltage tolerances, since the input difference is tens of microvolts. Leave the current tolerance
* at 1 pA, since at 1 fA the extracted block's transient stops on a too small time step at its first picoseconds.
option reltol=1e-6 vntol=1e-10 abstol=1e-12
tran {{ gain_step }} {{ gain_stop }}
{% with supply_current = "i(vsupply)[0]" %}{% include "benches/supply_current.sp.j2" %}{% endwith %}
let error = v(inp) - v(inn)
let difference = v(outp) - v(outn)

* Average over whole periods at the end of each half, the last two and the two before them
{%- for half, windows in gain_windows.items() %}
{%- for window, (start, end) in windows.items() %}
meas tran {{ half }}_{{ window }}_error avg error from={{ start }} to={{ end }}
meas tran {{ half }}_{{ window }}_difference avg difference from={{ start }} to={{ end }}
{%- endfor %}
{%- endfor %}
let earlier_gain_db = db((second_earlier_difference - first_earlier_difference) / (second_earlier_error - first_earlier_error))
let clocked_gain_db = db((second_last_difference - first_last_difference) / (second_last_error - first_last_error))
print earlier_gain_db clocked_gain_db
.endc
.end
