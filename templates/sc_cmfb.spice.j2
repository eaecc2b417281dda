* {{ cell }}: switched-capacitor CMFB, written by lerk-sizer from templates/sc_cmfb.spice.j2
.subckt {{ cell }} vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b
* The plate on the vrep and cmc side sits near 0.9 V, where a PMOS with its well at vdd never turns on, so
* NMOS switches alone serve it and no PMOS adds its charge there
{% for side in ("p", "n") %}
* Sense capacitor and refresh capacitor of out{{ side }}, each of {{ units.sense }} and {{ units.refresh }} units
{%- for unit in range(units.sense) %}
xsense_{{ side }}{{ unit + 1 }} cmc out{{ side }} cap_cmim {{ size.sense }}
{%- endfor %}
{%- for unit in range(units.refresh) %}
xrefresh_{{ side }}{{ unit + 1 }} refresh_top_{{ side }} refresh_bottom_{{ side }} cap_cmim {{ size.refresh }}
{%- endfor %}

* Charge the refresh capacitor to vcm - vrep in phase 1
xcharge_vcm_n_{{ side }} refresh_bottom_{{ side }} phi1 vcm vss sg13_hv_nmos {{ size.switch_n }}
xcharge_vcm_p_{{ side }} refresh_bottom_{{ side }} phi1b vcm vdd sg13_hv_pmos {{ size.switch_p }}
xcharge_vrep_n_{{ side }} refresh_top_{{ side }} phi1 vrep vss sg13_hv_nmos {{ size.switch_n }}

* Share it with the sense capacitor in phase 2
xshare_out_n_{{ side }} refresh_bottom_{{ side }} phi2 out{{ side }} vss sg13_hv_nmos {{ size.switch_n }}
xshare_out_p_{{ side }} refresh_bottom_{{ side }} phi2b out{{ side }} vdd sg13_hv_pmos {{ size.switch_p }}
xshare_cmc_n_{{ side }} refresh_top_{{ side }} phi2 cmc vss sg13_hv_nmos {{ size.switch_n }}
{% endfor %}
.ends {{ cell }}
