* Two non-overlapping clocks at the specification's rate and their complements, starting in phase 1 so that
* the operating point finds both plates of each refresh capacitor driven
vphase1 phi1 0 pulse({vdd} 0 {{ phase_width }} {{ edge }} {{ edge }} {{ phase_rest }} {{ period }})
vphase1_bar phi1b 0 pulse(0 {vdd} {{ phase_width }} {{ edge }} {{ edge }} {{ phase_rest }} {{ period }})
vphase2 phi2 0 pulse(0 {vdd} {{ phase2_delay }} {{ edge }} {{ edge }} {{ phase_width }} {{ period }})
vphase2_bar phi2b 0 pulse({vdd} 0 {{ phase2_delay }} {{ edge }} {{ edge }} {{ phase_width }} {{ period }})
