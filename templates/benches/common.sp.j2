* Supply, references and the held common-mode control
vsupply vdd 0 {vdd}
vreference vcm 0 {{ vcm }}
ireference vdd ibias {{ ibias }}
xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b {{ top }}
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* Clocks held in one phase, phase 1 while vselect is 0 and phase 2 while it is 1
vselect select 0 0
ephase1 phi1 0 vol='v(vdd) * (1 - v(select))'
ephase1_bar phi1b 0 vol='v(vdd) * v(select)'
ephase2 phi2 0 vol='v(vdd) * v(select)'
ephase2_bar phi2b 0 vol='v(vdd) * (1 - v(select))'

* Hold cmc where the switching would leave it, through an inductor that opens above DC
ehold hold 0 vol='(v(outp) + v(outn)) / 2 + v(xdut.vrep) - {{ vcm }}'
lhold hold xdut.cmc 1T

* Refresh load of the CMFB, 1/(fclk Cr) from each output to the common mode
rrefresh_p outp vcm {{ refresh_ohm }}
rrefresh_n outn vcm {{ refresh_ohm }}

{% include "benches/biased.sp.j2" %}