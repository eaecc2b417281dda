* {{ cell }}: folded-cascode core with its bias, written by lerk-sizer from templates/fc_core.spice.j2
.subckt {{ cell }} vdd vss inp inn outp outn ibias cmc vrep

* Input pair and tail
xpair inp inn dp dn tail vss {{ pair_cell }}
xtail tail vbp vdd vdd sg13_hv_pmos {{ size.tail }}

* PMOS current sources and cascodes
xsource_p sp vbp vdd vdd sg13_hv_pmos {{ size.source }}
xsource_n sn vbp vdd vdd sg13_hv_pmos {{ size.source }}
xpcascode_p outp vbpc sp vdd sg13_hv_pmos {{ size.pcascode }}
xpcascode_n outn vbpc sn vdd sg13_hv_pmos {{ size.pcascode }}

* NMOS cascodes, fed from the folding nodes
xncascode_p outp vbnc dn vss sg13_hv_nmos {{ size.ncascode }}
xncascode_n outn vbnc dp vss sg13_hv_nmos {{ size.ncascode }}

* Folding sinks, a fixed part on the mirror and a part on cmc
xsink_p dn ibias vss vss sg13_hv_nmos {{ size.sink }}
xsink_n dp ibias vss vss sg13_hv_nmos {{ size.sink }}
xsink_cmc_p dn cmc vss vss sg13_hv_nmos {{ size.sink_cmc }}
xsink_cmc_n dp cmc vss vss sg13_hv_nmos {{ size.sink_cmc }}

* Reference: ibias into a low-voltage cascode, whose drain sets the sink gates
xreference_cascode ibias vbnc reference vss sg13_hv_nmos {{ size.bias_ncascode }}
xreference reference ibias vss vss sg13_hv_nmos {{ size.bias_n }}

* PMOS gate bias, a low-voltage cascode fed by an NMOS mirror
xbias_vbp_sink_cascode vbp vbnc bias_vbp_n vss sg13_hv_nmos {{ size.bias_ncascode }}
xbias_vbp_sink bias_vbp_n ibias vss vss sg13_hv_nmos {{ size.bias_n }}
xbias_vbp_cascode vbp vbpc bias_vbp_p vdd sg13_hv_pmos {{ size.bias_pcascode }}
xbias_vbp bias_vbp_p vbp vdd vdd sg13_hv_pmos {{ size.bias_p }}

* PMOS cascode gate, a diode fed by an NMOS mirror
xbias_vbpc_sink_cascode vbpc vbnc bias_vbpc_n vss sg13_hv_nmos {{ size.bias_ncascode }}
xbias_vbpc_sink bias_vbpc_n ibias vss vss sg13_hv_nmos {{ size.bias_n }}
xbias_vbpc_diode vbpc vbpc vdd vdd sg13_hv_pmos {{ size.diode_p }}

* NMOS cascode gate, a diode fed by a PMOS mirror
xbias_vbnc_source bias_vbnc_p vbp vdd vdd sg13_hv_pmos {{ size.bias_p }}
xbias_vbnc_cascode vbnc vbpc bias_vbnc_p vdd sg13_hv_pmos {{ size.bias_pcascode }}
xbias_vbnc_diode vbnc vbnc vss vss sg13_hv_nmos {{ size.diode_n }}

* Replica of the sinks, whose gate is the CMFB's reference vrep
xreplica_source bias_vrep_p vbp vdd vdd sg13_hv_pmos {{ size.bias_p }}
xreplica_source_cascode vrep vbpc bias_vrep_p vdd sg13_hv_pmos {{ size.bias_pcascode }}
xreplica_cascode vrep vbnc replica vss sg13_hv_nmos {{ size.bias_ncascode }}
xreplica replica vrep vss vss sg13_hv_nmos {{ size.bias_n }}
xreplica_hold vrep vss cap_cmim {{ size.hold }}
.ends {{ cell }}
