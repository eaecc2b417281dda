* {{ cell }}: common-centroid PMOS input pair, written by lerk-sizer from templates/fc_pair.spice.j2
* Units of {{ finger_width_um }} um fingers, well tied to tail
.subckt {{ cell }} inp inn dp dn tail vss
{% for unit in units -%}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} tail tail sg13_hv_pmos w={{ unit.width_um }}u l={{ length_um }}u ng={{ unit.fingers }}
{% endfor -%}
.ends {{ cell }}
