* Switched-capacitor CMFB refresh load

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vcm=1.65 vrep=1.2 fclk=20e6
.param period={1/fclk} edge=0.5n gap=2n
.param width={period/2-2*edge-gap}
.csparam vcm={vcm} fclk={fclk}

* Pass one node to another while clock is high
.subckt pass_gate a b clock clock_bar vdd
Xn a clock b 0 sg13_hv_nmos w=1u l=0.45u
Xp a clock_bar b vdd sg13_hv_pmos w=1u l=0.45u
.ends pass_gate

* Supplies and references
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vrep rep 0 {vrep}
Vcmc cmc 0 {vrep}

* Output driver and current sense
Vout drive 0 dc {vcm} ac 1
Vsense drive out 0

* Non-overlapping clocks
* The clocks start in phase 2, so the operating point holds the switches in
* phase 2 and both plates of the refresh capacitor are driven.
Vphase2 phase2 0 pulse({vdd} 0 {width} {edge} {edge} {period-width-2*edge} {period})
Vphase2_bar phase2_bar 0 pulse(0 {vdd} {width} {edge} {edge} {period-width-2*edge} {period})
Vphase1 phase1 0 pulse(0 {vdd} {width+edge+gap} {edge} {edge} {width} {period})
Vphase1_bar phase1_bar 0 pulse({vdd} 0 {width+edge+gap} {edge} {edge} {width} {period})

* Refresh capacitor, about 100 fF
Xrefresh plate_out plate_cmc cap_cmim w=8.1u l=8.1u

* Phase 1 switches
Xcharge_cm plate_out cm phase1 phase1_bar vdd pass_gate
Xcharge_rep plate_cmc rep phase1 phase1_bar vdd pass_gate

* Phase 2 switches
Xshare_out plate_out out phase2 phase2_bar vdd pass_gate
Xshare_cmc plate_cmc cmc phase2 phase2_bar vdd pass_gate

* Capacitance probe
Xprobe probe 0 cap_cmim w=8.1u l=8.1u
Vprobe probe 0 dc 0 ac 1

.control
let step = 0.1
let stepped_out = vcm + step
let start = 10/fclk
let stop = 30/fclk

* Measure the capacitor and the frozen-phase load
echo "ac at 1 Hz, clocks frozen in phase 2"
ac lin 1 1 1
let cap = -imag(i(vprobe))/(2*pi)
let cap_ff = cap*1e15
let frozen_ac_kohm = 1/real(i(vsense))/1e3

* Keep results in variables, since each analysis starts a new plot.
set cap = "$&cap"
echo "cap_ff = $&cap_ff"
echo "frozen_ac_kohm = $&frozen_ac_kohm"

* Average the current with no charge transfer
echo "switching, V(out) - V(cmc) = vcm - vrep"
tran 0.1n $&stop 0 0.1n
meas tran balanced avg i(vsense) from=$&start to=$&stop
set balanced = "$&balanced"

* Average the current with the step
echo "switching, V(out) - V(cmc) = vcm - vrep + 0.1 V"
alter vout dc = $&stepped_out
tran 0.1n $&stop 0 0.1n
meas tran stepped avg i(vsense) from=$&start to=$&stop

* Compare with the ideal switched resistor
let req_kohm = step/(stepped - ($balanced))/1e3
let ideal_kohm = 1/(fclk*$cap)/1e3
echo "req_kohm = $&req_kohm"
echo "ideal_kohm = $&ideal_kohm"

.endc

.end
