# Plots

The gm/ID plots in this folder show the thick-oxide devices that the OTA is built from as size-free figures of one finger against gm/ID. You can use them to judge a length and an inversion level before you size a device by hand.

| File | Device |
|---|---|
| `gm_id_sg13_hv_nmos.png` | sg13_hv_nmos |
| `gm_id_sg13_hv_pmos.png` | sg13_hv_pmos |

## What the plots show

Each plot has three panels that share the gm/ID axis in 1/V. Each panel draws one curve for each of five lengths.

| Panel | Quantity | Unit | Scale |
|---|---|---|---|
| top | intrinsic gain gm/gds | none | log |
| middle | transit frequency fT, from gm and the gate capacitance of one finger in a row, without the fringe and gate-bulk overlap that each instance adds once | GHz | log |
| bottom | current density ID/W | uA/um | log |

Weak inversion lies to the right, at high gm/ID, and strong inversion lies to the left. The gain rises with length, while fT and the current density at a given gm/ID fall with it. At the far left the gain collapses, because VGS is then so high that the device leaves saturation at this VDS.

## Conditions

All curves come from the device tables in `build/tables/` through the gm/ID view of `lerk_sizer/lookup.py`.

| Condition | Value |
|---|---|
| corner | tt |
| temperature | 27 C |
| VDS | 1.5 V |
| VSB | 0 V |
| finger width | 5 um |
| lengths | 0.45, 1, 2.5, 5.5 and 10 um |

For the PMOS the voltages are magnitudes, as they are throughout the tables. The conditions are set at the top of `lerk_sizer/plots.py`.

## Regenerating the plots

The PNG files are generated. `lerk_sizer/plots.py` writes them, and you should not edit them by hand. After a change to the kit, the tables or the lookup, run the command below from the project's root and commit the new files.

```sh
make plots
```

`make plots` first runs `make tables`, which brings every table of every corner and temperature up to date and can take a while when many are stale. If you only need the plots, `python3 -m lerk_sizer.plots` builds just the two tt tables at 27 C that it reads. Either way it prints one line for each file it writes.

The files are reproducible byte for byte. Each names `lerk_sizer/plots.py` as its generator and carries no version or date, so with the same tables and the same Python packages a rerun leaves `git status` clean. A plot that changes on a rerun means that its tables or the lookup have changed.

If a table is missing or stale and can't be built, for example because `PDK_ROOT` is not set or ngspice is not on PATH, the script stops with a `lerk-sizer: error:` line that names the cause and exits with status 1.

## Drawn cells

`make plots` also draws every cell that the layout stage has drawn, from its GDS with all levels flattened. It shows the n-well, active, poly, Metal1 to Metal3, Metal5, the MIM layer and TopMetal1, each in its own colour, and gives the cell's size in the title.

| File | Cell |
|---|---|
| `fc_pair.png` | the input pair of `fc_ota` |
| `fc_core.png` | the core of `fc_ota` |
| `sc_cmfb.png` | the CMFB of `fc_ota` |
| `fc_ota.png` | the whole block of `fc_ota` |
| `fc_pair_lp.png` | the input pair of `fc_ota_lp` |
| `fc_core_lp.png` | the core of `fc_ota_lp` |
| `sc_cmfb_lp.png` | the CMFB of `fc_ota_lp` |
| `fc_ota_lp.png` | the whole block of `fc_ota_lp` |
