* Compare the vdd current with the {{ supply_ma }} mA predicted, since with the bias off only the reference flows
let idd_ma = -{{ supply_current | default("i(vsupply)") }} * 1000
let idd_pct = 100 * idd_ma / {{ supply_ma }}
print idd_ma idd_pct