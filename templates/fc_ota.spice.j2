* {{ cell }}: folded-cascode OTA with switched-capacitor CMFB, written by lerk-sizer from templates/fc_ota.spice.j2
.subckt {{ cell }} vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b
xcore vdd vss inp inn outp outn ibias cmc vrep {{ core_cell }}
xcmfb vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b {{ cmfb_cell }}
.ends {{ cell }}
