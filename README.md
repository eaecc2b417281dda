# lerk-sizer

lerk-sizer takes the specification of a delta-sigma modulator's first-integrator OTA to a signed-off fully differential folded-cascode OTA on IHP SG13G2, built from the kit's thick-oxide devices sg13_hv_nmos and sg13_hv_pmos at 3.3 V. It builds the netlists, the layout around the kit's own PCells and the hand-over views, and hands them to `signoff`.

Two designs are carried. `fc_ota` drives 2 pF per side and `fc_ota_lp` is the low-power variant for 1 pF per side. Every cell of the low-power variant carries the suffix `_lp`.

The sizing stage sizes every device of the OTA from the kit's own device tables and writes the netlists of all four cells and the bench decks. All four cells are drawn, the input pair `fc_pair`, the core `fc_core` around it, the switched-capacitor CMFB `sc_cmfb` and the top cell `fc_ota`, and all four pass sign-off's DRC, LVS, extraction and LEF checks and the kit's own KLayout LVS deck. A sign-off run in CI measures every row of the specification on the schematic netlists at all nine corners, since the whole block on its extracted netlist takes hours. `make signoff-extracted` runs the extracted block outside CI, and `signoff/pending` lists what is still open.

## The OTA

The OTA is a PMOS-input folded cascode. The pair folds into NMOS current sinks, NMOS cascodes carry the signal to the outputs, and cascoded PMOS current sources load the outputs from vdd. One reference current at `ibias` sets every bias through low-voltage cascode mirrors. A switched-capacitor CMFB senses the output common mode on two sense capacitors and drives part of the NMOS sinks through the net `cmc`. Refresh capacitors, charged between `vcm` and the replica voltage `vrep` in phase 1 and shared with the sense capacitors in phase 2, set the sense capacitors' charge.

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 3.3 V nominal, 2.97 to 3.63 V |
| inp, inn | input | differential input |
| outp, outn | output | differential output |
| vcm | input | output common-mode reference |
| ibias | input | bias reference current, sunk into the block |
| phi1, phi1b, phi2, phi2b | input | two non-overlapping clocks and their complements |

Every bench holds `ibias` at exactly the specification's reference current, and the rows are judged at that current alone. With a reference 10 percent above the 20 uA of `fc_ota`, the phase margin of its extracted block falls below 60 degrees at ff_3v63_m40c. `fc_ota_lp` has not been run at any other reference current.

| Cell | Contents | Pins in netlist order |
|---|---|---|
| `fc_pair` | common-centroid input pair with dummies and its own guard ring | inp inn dp dn tail vss |
| `fc_core` | the pair, tail, PMOS sources and cascodes, NMOS cascodes, fixed and `cmc`-driven sinks, and the bias | vdd vss inp inn outp outn ibias cmc vrep |
| `sc_cmfb` | sense and refresh capacitors, each two `cap_cmim` units in parallel, transmission gates on the refresh capacitors' vcm and output side and NMOS switches on their `vrep` and `cmc` side | vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b |
| `fc_ota` | `fc_core` and `sc_cmfb` joined by `cmc` and `vrep` | vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b |

The bias has four branches from vdd, each carrying the reference current. They make the PMOS gate voltage `vbp`, the PMOS cascode gate `vbpc` from a diode, the NMOS cascode gate `vbnc` from a diode, and `vrep` from a replica of the sinks. The sinks' own gate is the `ibias` pin, the drain of the reference's low-voltage cascode.

The bias does not start by itself. After the supply ramps up from 0 V, `fc_ota` stays with the bias off at every corner, because the core has no start-up device, so it does not work after power-up until one is added. `fc_ota_lp` has the same bias without a start-up device, and no supply ramp has been run on it.

## The input pair

`fc_pair` is the PMOS input pair of the folded cascode. Each device is split into four units of sg13_hv_pmos, drawn as the kit's `pmosHV` PCell. The units sit in two rows, ABBA over BAAB, so the two devices share one centroid and each row is cross-coupled with the other. A one-finger dummy closes each row end. The pair's n-well is tied to the common source `tail` through a closed n-tap ring, and a closed p-tap ring to `vss` surrounds the well.

| Port | Direction | Metal | Meaning |
|---|---|---|---|
| inp | input | Metal2 | gate of device A |
| inn | input | Metal2 | gate of device B |
| dp | output | Metal3 | drain of device A |
| dn | output | Metal3 | drain of device B |
| tail | inout | Metal3 | common source, tied to the pair's n-well |
| vss | inout | Metal1 | substrate ring |

The sizing stage sets the pair's size. `make pair-sweep` simulates one pair device at the size and current of `build/DESIGN/sizing.json` as a second look at the table figures.

| Design | W/L per device (um) | Units x fingers x finger width | Drain current (uA) | gm (mS) | gm/ID (1/V) | Offset sigma, pair only (mV) |
|---|---|---|---|---|---|---|
| fc_ota | 380 / 0.45 | 4 x 19 x 5 um | 248 | 2.946 | 11.88 | 0.49 |
| fc_ota_lp | 180 / 0.45 | 4 x 9 x 5 um | 112 | 1.353 | 12.08 | 0.71 |

The figures in this table come from `make pair-sweep` on 2026-12-27, at tt and 27 C with 1.5 V across source and drain and the well tied to the source. The offset sigma is computed from the kit's sg13_hv_pmos mismatch coefficients in the model library, for threshold and current factor of both devices.

## Layout of the core

`lerk_sizer/layout/core.py` draws `fc_core` (`fc_core_lp` in the low-power design) at the sizes of `build/DESIGN/sizing.json`. `python3 -m lerk_sizer layout DESIGN` writes the pair with `pair.py` first and then the core, which places that pair cell as drawn. Every other transistor is one of the kit's `pmosHV` or `nmosHV` PCells, and the hold capacitor `xreplica_hold` on `vrep` is the kit's `cmim` PCell. `python3 -m lerk_sizer lef DESIGN` writes `build/DESIGN/lef/fc_core.lef` beside the pair's LEF, and the committed `lef/fc_core.lef` and `lef/fc_core_lp.lef` must equal the built ones.

### Floor plan

The core is one column of device rows with a routing region on its left. The rows sit in this order from the top of the cell down. A row longer than 200 um is folded into a stack of sub-rows, as the section Unit order below describes, so that the core of `fc_ota` is less than twice as tall as it is wide. The section Sign-off of the core gives the extraction time before and after the fold. `docs/fc_core.png` and `docs/fc_core_lp.png` show the drawn cells, and `make plots` writes them from the GDS.

![fc_core as drawn](docs/fc_core.png)

![fc_core_lp as drawn](docs/fc_core_lp.png)

| Place | Row | Devices | Gate lines |
|---|---|---|---|
| 1 | `pmos_sources` | tail, source_p, source_n | vbp |
| 2 | `pmos_cascodes` | pcascode_p, pcascode_n | vbpc |
| 3 | `pmos_bias_sources` | bias_vbp, bias_vbnc_source, replica_source | vbp |
| 4 | `pmos_bias_cascodes` | bias_vbp_cascode, bias_vbnc_cascode, replica_source_cascode | vbpc |
| 5 | `pmos_diode` | bias_vbpc_diode | vbpc |
| 6 | the input pair | `fc_pair` as `pair.py` draws it | inp, inn |
| 7 | `nmos_cascodes` | ncascode_p, ncascode_n | vbnc |
| 8 | `nmos_sinks` | sink_p, sink_n, sink_cmc_p, sink_cmc_n | ibias, cmc |
| 9 | `nmos_bias_cascodes` | reference_cascode, bias_vbp_sink_cascode, bias_vbpc_sink_cascode, replica_cascode | vbnc |
| 10 | `nmos_bias_sinks` | reference, bias_vbp_sink, bias_vbpc_sink, replica | ibias, vrep |
| 11 | `nmos_diode` | bias_vbnc_diode | vbnc |
| 12 | hold capacitor | replica_hold, 37.00 um square in both designs | |

Each row carries its gates at the top. A poly bar joins the fingers of each unit, and a Metal1 stub takes it up to the row's Metal2 line of that gate net. Every drain and source net of a row has a Metal2 bus across the fingers, and each diffusion strip lands on its own net's bus through via1. In a row of three or more buses with the rail among them, the rail's bus runs between the last two, which are the two sides' fold nodes in the sink row and the two sides' source nodes in the source row, so that it shields them from each other. With the fold nodes side by side, their coupling counted twice for a differential signal, and the extracted `fc_ota` read a phase margin of 59.6 degrees at ff_3v63_m40c, against 60.1 degrees with the rail between them (`signoff sim signoff/fc_ota.toml loop -D block_layout=build/fc_ota/gds/fc_ota.gds --corner ff_3v63_m40c` on 2026-12-26, on a sizing of that day). The buses and gate lines run left into the routing region, where each net has one vertical Metal3 track and a via2 sits only where a line meets its own net's track. The pair's gates join the inp and inn tracks on Metal2, and its Metal3 pins for dp, dn and tail rise to Metal2 junctions above the pair that run to their tracks.

A row whose rail is a source net has the rail strapped. Metal3 runs over the rail's bus, Metal4 and Metal5 cover the whole diffusion, and the Metal4 and Metal5 straps run on to the rail's 3 um track. The source row of `fc_ota` carries 0.99 mA in all, 0.12 mA in each of its eight units. It is folded into seven sub-rows, six of one unit and 141 um and a middle one of two units and 277 um. At the kit's 0.103 ohm per square for Metal2 to Metal5, a 0.7 um Metal2 bus alone would drop an estimated 1.3 mV to the far end of a one-unit sub-row and 5 mV along the middle one, and the straps take most of that away. The estimate is a hand calculation from the sheet resistance, not a simulation.

The hold capacitor sits below the rows. Its bottom plate reaches the vss track through a Metal5 tab and a via stack down to Metal2, and its top plate reaches the vrep track through a TopMetal1 tab, a TopVia1 onto a Metal5 island and a via stack.

| Design | Cell | Size (um) |
|---|---|---|
| fc_ota | `fc_core` | 317.00 by 361.10 |
| fc_ota_lp | `fc_core_lp` | 230.54 by 235.90 |

Every port is a Metal3 pin at the foot of its track on the cell's bottom edge, so `cmc` and `vrep` are labelled on metal by their pins. The vdd and vss tracks are 3 um wide and the others 0.6 um. The cell's lower-left corner is at (0, 0), and a boundary rectangle on layer 189/0 covers it.

| Port | Direction | Metal | Meaning |
|---|---|---|---|
| vdd, vss | inout | Metal3 | supplies |
| inp, inn | input | Metal3 | pair gates |
| outp, outn | output | Metal3 | outputs, the drains of both cascodes |
| ibias | input | Metal3 | reference current, also the sinks' gate |
| cmc | input | Metal3 | gate of the CMFB-driven sinks |
| vrep | output | Metal3 | replica voltage, held by the MIM capacitor |

### Unit order

Each matched group and each bias mirror is one row. The generator splits every device of a row into equal units, with one finger count for all units of the row. It takes the largest common divisor of the row's finger counts, at most the PCell's 100 gates, that leaves every device an even number of units. If no such divisor exists, it takes the largest one that leaves every device two units or more, and otherwise the largest one, as in the rows of a single one-finger diode. Half of each device's units are spread evenly over the left half of the row and mirrored into the right half, and a device with an odd number of units puts its odd unit at the centre. Letters at mirrored places in a row's letter list below are the row's matched pairs, such as P and N in P, T, N or F and R and V and C in F, V, C, R. Each pair is symmetric about the row's centre, and a letter alone in the middle of the list, such as T, is symmetric by itself. A one-finger dummy of the row's finger width and length closes each row end, with its gate and both strips tied to the row's tap ring, which is on vdd in a PMOS row and on vss in an NMOS row.

A row whose units and dummies would be longer than 200 um is folded. The generator cuts its order into the least odd number of pieces that keeps each piece within 200 um, with piece sizes that mirror about the middle piece and differ by one unit at most. Since the order is mirrored, the first piece is the last one read backwards, the second is the second last read backwards, and the middle piece holds the row's centre. A row whose units are longer than half of 200 um can't keep every piece within that length. The source row of `fc_ota`, eight units of 141 um, folds into seven sub-rows whose middle one holds two units and runs to 277 um, which sets the core's width. The generator picks a row's unit from its finger counts alone, and `signoff/pending` holds this as the row `lerk:layout:fold_of_long_units`. The pieces are stacked from the top down as sub-rows, each with its own dummies, tap ring, buses and gate lines, and each centred on the row's vertical axis. Every sub-row keeps a place for each gate line of the whole row, drawing only those of its own units, so that all sub-rows of a row are of one height and stack evenly about the middle one. Every matched pair therefore keeps one centroid both across and along the stack, which `tests/test_core.py::test_matched_pairs_share_a_centroid` checks on the drawn cells of both designs. That test found the sinks of an earlier `fc_ota` sizing 0.07 um off their row's middle, since the middle sub-row alone carried the `cmc` gate line and stood taller than the outer ones.

In the order column, (P N)×37 means P N repeated 37 times. The order is the whole row's, before it is folded.

| Design | Row | Letters | Unit fingers | Sub-rows | Order |
|---|---|---|---|---|---|
| fc_ota | `pmos_sources` | P source_p, T tail, N source_n | 62 | 7 | T P N T T N P T |
| fc_ota | `pmos_cascodes` | P pcascode_p, N pcascode_n | 50 | 3 | P N N P |
| fc_ota | `pmos_bias_sources` | V bias_vbp, C bias_vbnc_source, R replica_source | 5 | 1 | V C R R C V |
| fc_ota | `pmos_bias_cascodes` | V bias_vbp_cascode, C bias_vbnc_cascode, R replica_source_cascode | 4 | 1 | V C R R C V |
| fc_ota | `pmos_diode` | D bias_vbpc_diode | 1 | 1 | D |
| fc_ota | `nmos_cascodes` | P ncascode_p, N ncascode_n | 33 | 3 | P N N P |
| fc_ota | `nmos_sinks` | P sink_p, C sink_cmc_p, D sink_cmc_n, N sink_n | 1 | 5 | P N P N C D (P N)×4 C D (P N)×4 C D (P N)×4 C D (P N)×4 C D (P N)×3 C D (P N)×4 C D (P N)×4 C D (P N)×4 C D (P N)×4 C D (P N)×3 N P N P D C (N P)×4 D C (N P)×4 D C (N P)×4 D C (N P)×4 D C (N P)×3 D C (N P)×4 D C (N P)×4 D C (N P)×4 D C (N P)×4 D C N P N P |
| fc_ota | `nmos_bias_cascodes` | F reference_cascode, V bias_vbp_sink_cascode, C bias_vbpc_sink_cascode, R replica_cascode | 1 | 1 | (F V C R)×3 R C V F R C V F |
| fc_ota | `nmos_bias_sinks` | F reference, V bias_vbp_sink, C bias_vbpc_sink, R replica | 2 | 1 | F V C R R C V F |
| fc_ota | `nmos_diode` | D bias_vbnc_diode | 1 | 1 | D |
| fc_ota_lp | `pmos_sources` | P source_p, T tail, N source_n | 28 | 3 | T P N T T N P T |
| fc_ota_lp | `pmos_cascodes` | P pcascode_p, N pcascode_n | 15 | 1 | P N P N N P |
| fc_ota_lp | `pmos_bias_sources` | V bias_vbp, C bias_vbnc_source, R replica_source | 1 | 1 | (V C R)×3 R C V R C V |
| fc_ota_lp | `pmos_bias_cascodes` | V bias_vbp_cascode, C bias_vbnc_cascode, R replica_source_cascode | 2 | 1 | V C R R C V |
| fc_ota_lp | `pmos_diode` | D bias_vbpc_diode | 1 | 1 | D |
| fc_ota_lp | `nmos_cascodes` | P ncascode_p, N ncascode_n | 15 | 1 | P N N P |
| fc_ota_lp | `nmos_sinks` | P sink_p, C sink_cmc_p, D sink_cmc_n, N sink_n | 3 | 3 | (P N)×3 C D (P N)×3 C D (N P)×3 D C (N P)×3 |
| fc_ota_lp | `nmos_bias_cascodes` | F reference_cascode, V bias_vbp_sink_cascode, C bias_vbpc_sink_cascode, R replica_cascode | 1 | 1 | F V C R F V C R R C V F |
| fc_ota_lp | `nmos_bias_sinks` | F reference, V bias_vbp_sink, C bias_vbpc_sink, R replica | 1 | 1 | F V C R R C V F |
| fc_ota_lp | `nmos_diode` | D bias_vbnc_diode | 1 | 1 | D |

In `fc_ota` the sinks have 79 fingers, a prime, beside the 20 of the `cmc`-driven sinks, so the sink row uses one-finger units, 198 of them, folded into five sub-rows of 39 or 40 units and 189 to 194 um. The tail's 248 fingers and the sources' 124 share units of 62 fingers, each 141 um long, and the NMOS cascodes' 66 fingers units of 33. In the sizing before the phase aim rose to 5 degrees, the sources had 137 fingers and the NMOS cascodes 73, and those two rows were the ones of one-finger units.

### Taps and latch-up

Every PMOS row, and every sub-row of a folded one, sits in its own n-well inside a closed n-tap ring on vdd, and every NMOS row or sub-row inside a closed p-tap ring on vss. Each ring reaches its rail's track through via1 along its lower side. The kit's latch-up rules LU.a and LU.b (`libs.tech/klayout/tech/drc/docs/extra_rules.md` and `main_rules.md`) allow at most 20 um from any P+ diffusion in an n-well to an n-well tie, and from any N+ diffusion in the p-well to a substrate tie. A ring lies 1 um below its row's diffusion and 2 to 2.9 um above it, so no device diffusion of the core is farther than 4.5 um from a tie. One thick-oxide rectangle on layer 44 covers all rows and the pair.

### Sign-off of the core

The last runs were `signoff run signoff/DESIGN.toml -D block_layout=build/DESIGN/gds/DESIGN.gds --only drc,lvs,pex,lef,rebuilt` on 2026-12-27, on the present sizing, which leave the reports in `build/signoff/fc_ota/` and `build/signoff/fc_ota_lp/`. Both cores passed every check below. The core's configuration entry sets `parasitics = "rc"`, so the extraction takes wire resistance too. The pex check, which extracts all four cells of a design, took 27 s in `fc_ota` and 12 s in `fc_ota_lp`. Before the rows were folded, the extraction of the core alone had taken 1156 s on `fc_core` and 67 s on `fc_core_lp`.

| Check | `fc_core` | `fc_core_lp` |
|---|---|---|
| drc | no violation | no violation |
| lvs | 36 devices and 9 ports match, ports in the configuration's order | the same |
| pex | 4243 fF and 9306 resistors of wiring | 2291 fF and 4261 resistors of wiring |
| lef | 9 pins, no metal outside a PIN or OBS, 317.00 by 361.10 um | 9 pins, no metal outside a PIN or OBS, 230.54 by 235.90 um |
| rebuilt | `lef/fc_core.lef` equals the built LEF | `lef/fc_core_lp.lef` equals the built LEF |

Most of the wiring capacitance sits on the nets of the long rows. In `fc_core` vss has about 1.6 pF, vdd 1.4 pF, vbp 1.3 pF, ibias 0.81 pF, dp and dn 0.38 pF each, tail 0.36 pF, sp and sn 0.18 pF each and outp and outn 0.13 to 0.14 pF each. In `fc_core_lp` dp and dn have 0.18 to 0.19 pF each and outp and outn 0.10 to 0.11 pF. Each figure sums every capacitor of that run's extracted netlist that touches the net. Much of the fold nodes' share comes from Metal2 buses side by side in the sink and cascode rows, 38 fF between dp and dn and about 16 fF from each of them to the opposite output in `fc_core`. The prediction assumes 20 fF of wiring at each fold node and 30 fF at each output, so the drawn core's wiring is not yet in any figure, and `signoff/pending` holds that as an open row.

## Layout of the CMFB and the top cell

`lerk_sizer/layout/cmfb.py` draws `sc_cmfb` and `lerk_sizer/layout/top.py` draws the top cell `fc_ota`, after the pair and the core, in the same `python3 -m lerk_sizer layout DESIGN`. The CMFB's switches are the kit's `nmosHV` and `pmosHV` PCells and its capacitors the kit's `cmim` PCell, at the sizes of `build/DESIGN/sizing.json`. `python3 -m lerk_sizer lef DESIGN` writes the LEF of all four cells, and the committed `lef/sc_cmfb.lef`, `lef/fc_ota.lef` and their `_lp` twins must equal the built ones, which sign-off's `rebuilt` check holds.

![fc_ota as drawn](docs/fc_ota.png)

The picture shows the whole block of `fc_ota`, with `sc_cmfb` at the lower left beside the core's routing region. `docs/sc_cmfb.png`, `docs/fc_ota_lp.png` and `docs/sc_cmfb_lp.png` show the others, and `make plots` writes them all from the GDS.

### The CMFB

The CMFB is mirror-symmetric about a vertical axis. Side p, which senses `outp`, lies to the left and side n to the right. A spine of vertical Metal3 tracks runs up the axis, one track for each net, and the switch rows and the sense array reach their nets through horizontal lines to that spine. The tracks of side p mirror those of side n, and `cmc` runs on the axis.

| Part, from the bottom up | Contents |
|---|---|
| NMOS switch row | the four NMOS switches of each side, mirrored about the spine, a dummy at both ends of each side, in a closed p-tap ring on vss |
| refresh quad | the refresh capacitors, A B over B A, in a closed ring of twelve dummies |
| PMOS switch row | the two PMOS switches of each side, mirrored, a dummy at both ends of each side, in a closed n-tap ring on vdd in its own n-well |
| sense array | the sense capacitors, one row DABBAD between a row of six dummies below and six above |

The refresh capacitors' bottom plates are the nets the floor plan is built around. Each is switched between vcm and its output every period, so whatever is drawn on it loads the output like the capacitor itself. The quad therefore sits between the two switch rows, and the two switches of each bottom plate take the slots next to the spine in both rows. The first of them is turned, so that the two face each other drain to drain, and their drains land on a 0.3 um Metal2 line across the diffusion. The PMOS row is flipped, with its gates towards the quad. Each bottom plate climbs on a 0.2 um Metal5 track of its own from the NMOS row's diffusion to the PMOS row's, between its two switches, 14.4 um either side of the axis. A 0.2 um Metal5 bar along the quad's 4.2 um centre gap joins the track to the plate's two units, and touches each unit only at a corner, so that it runs along neither side's plates. Side p's bar crosses the middle, and side n's two units join on Metal4 under it. The top plates, which swing only between vrep and cmc, take TopMetal1 tabs away from the centre and Metal4 lines to tracks beside the quad. Each tab drops through TopVia1 onto a Metal5 island 0.24 um from its unit's Metal5 plate, the space that the kit's rule M5.e asks, since both are wider than 0.39 um and face each other over 1.64 um. Four spine tracks that would pass under the quad step aside on Metal4 below it.

The sizing draws each refresh and each sense capacitor as two equal units in parallel, so that the two sides form a common-centroid pair. In the quad side p is also the mirror image of side n. In the sense array, where A is side p, B side n and D a dummy, side p takes both plates out into the channel below its row and side n into the channel above, each on a TopMetal1 line for the top plate and a Metal5 line for the bottom plate, and each line drops to its spine track through a via stack. The dummies have both plates tied together on vss.

Each channel also holds the Metal5 island under the TopVia1 that takes the top plates' line down to the `cmc` track, which runs 8 um left of the axis above the quad. The units' bottom plates leave by Metal5 tabs that cross the channel, so at some sides a tab would land on that island and short the output to `cmc`. The generator therefore keeps every tab 0.6 um clear of the island. It tries the tabs on the units' outer sides with the island turned towards the axis first, which is the mirror image, and then the island turned away, the tabs on the inner sides, and both. A side where no arrangement keeps the distance, or where the channel's lines would come within 0.6 um of the end dummies' plates, stops the layout stage with a message rather than drawing a short. On side n the island turns away at sense units of 3.91 to 5.10 um and the tabs move inwards at 5.11 to 8.09 um. Side p and the two carried designs keep the mirror image at every side.

The sizing chooses sense units from 3.65 um, four times the least refresh capacitor, up to 25 um, and a candidate that needs larger units is passed over. `tests/test_cmfb_sides.py` draws `sc_cmfb` at the least and the largest side and at ten steps between them, 6.18 um and 7.5 um among them, and has `signoff extract` match each drawing to its netlist. The kit's DRC deck, run as `signoff run --only drc` on a configuration of `sc_cmfb_lp` alone, passed the drawing of `fc_ota_lp`'s test sizing with sense units of 3.65, 4, 4.5, 5, 5.5, 6.18, 7.5, 7.8, 8, 9.3, 12, 20 and 25 um on 2026-12-28, and the spacing check of the section The wide-spacing check found nothing on any of them. The test runs that spacing check on each of its drawings, but not the kit's deck. Before this arrangement, sense units of 6.18 um and 7.5 um shorted `outn` to `cmc`.

The sizing allows a unit no smaller than 1.8 um square, since below 2.4 um the kit's PCell covers one via alone with TopMetal1 narrower than the 1.64 um the rules require. The generator therefore covers every unit with TopMetal1 of its own.

| Design | Refresh unit | Sense unit | `sc_cmfb` area |
|---|---|---|---|
| fc_ota | 1.80 um square, 2 a side, 10.3 fF | 13.66 um square, 2 a side, 564 fF | 9,726 um2 |
| fc_ota_lp | 1.80 um square, 2 a side, 10.3 fF | 9.15 um square, 2 a side, 254 fF | 6,083 um2 |

Every switch's diffusion lies within 3.2 um of a long side of its tap ring in both designs, far inside the 20 um of the kit's latch-up rules LU.a and LU.b.

### The top cell

The top cell places `sc_cmfb` to the left of `fc_core`, 6 um apart and level at the bottom, beside the core's routing region. A channel below both cells joins `cmc`, `vrep`, the outputs and the supplies on horizontal Metal2 lines, each reached from both cells' Metal3 pins through via2. The CMFB's output pins lie 14 um apart about its axis while the core's sit side by side, so the output that runs less far along the channel drops lower by half the difference. Both outputs' routes then have the same length, layers and vias, 96.38 um in `fc_ota` and 82.85 um in `fc_ota_lp`, which the generator checks to 10 nm. The twelve ports reach the bottom edge as Metal3 pins, and `cmc` and `vrep` carry plain labels on their Metal2 lines, so that a bench reaches them as `xdut.cmc` and `xdut.vrep`.

`make label-check` reads every bench template, collects every inner net that a template reaches as `xdut.NAME`, and fails if the drawn top cell lacks a label of that name on a shape of its own metal. A deeper name such as `xdut.xcore.vbnc` always fails, since only the top cell's labels reach inside the block. `tests/test_inner_labels.py` holds it to a top cell with the `cmc` or the `vrep` label removed, and to a label moved off its metal, which must fail.

### Sign-off of the drawn cells

`signoff run signoff/DESIGN.toml -D block_layout=build/DESIGN/gds/DESIGN.gds --only drc,lvs,pex,lef,rebuilt` on the present drawings, on 2026-12-28, passed every item on all four cells of both designs. The top cell's configuration entry sets `parasitics = "rc"`.

| Check | `fc_ota` | `fc_ota_lp` |
|---|---|---|
| drc | no violation in any cell | no violation in any cell |
| lvs | all four cells match, ports in the configuration's order | the same |
| pex, wiring of the whole block | 4462 fF, 9,591 resistors | 2489 fF, 4,538 resistors |
| pex, wiring of `sc_cmfb` | 150 fF | 135 fF |
| area of the top cell | 162,020 um2 | 79,833 um2 |
| lef | all four cells | all four cells |

The drc row comes from the kit's KLayout deck, which passes two lines that break M1.e, M1.f, Mn.e or Mn.f when both lines are wider than the rule's width and no closer than M1.b or Mn.b allow. `make spacing-check` measures those rules itself and passed all four cells of both designs on the same drawings. `signoff/pending` keeps the row `lerk:tool:wide_metal_space` open for as long as sign-off's drc can't see such a pair.

The area row of `fc_ota`'s specification allows 40,000 um2 and that of `fc_ota_lp` 30,000 um2, so the drawn block of `fc_ota` is 4.05 times too large and that of `fc_ota_lp` 2.66 times. The core takes 114,469 um2 and 54,384 um2 of it and the CMFB 9,726 um2 and 6,083 um2. The sizing before the wider phase aim gave `fc_ota` a block of 136,031 um2 with a core of 86,403 um2. Its lower pair current turned the sink row into one-finger units and gave the source row units of 141 um, which fold into a core 317 um wide, as the section Unit order says. Most of the rest is the space beside the shorter of the two cells and the channel below them. `signoff/pending` keeps both stretch rows open with these figures.

### The refresh load as drawn

Whatever is drawn on a refresh capacitor's bottom plate is switched between vcm and an output every period, so it loads the output like the capacitor itself. The sizing stage measures that load on the drawn and extracted `sc_cmfb`, as the section Sizing describes, and sizes again until the drawing adds no more than the sizing assumed. The drawings before the present one were measured at the typical corner with `signoff extract` and the sizing stage's deck, schematic CMFB against extracted, on 2026-12-26, and the present drawing the same way on 2026-12-28.

| Drawing of the CMFB | Wiring on each bottom plate | Switched load added by the drawing at tt |
|---|---|---|
| refresh array a DABBAD row above both switch rows, bottom plates on spine tracks | 14.3 fF (side p) and 12.6 fF (side n) | 15.2 fF |
| the same, bottom plates' switches next to the spine on a narrower level, the channels swapped | 10.4 fF and 10.4 fF | 12.5 fF |
| refresh quad between the switch rows, bottom plates on tracks of their own | 7.1 fF and 7.3 fF | 7.3 fF |
| the same, with the switches' drains landed on their diffusion, the PMOS row flipped, the climb on a 0.2 um Metal5 track between the two switches of each plate, and wider gaps in the quad | 5.3 fF and 5.4 fF | 5.2 fF |
| the same, with each top plate's Metal5 island 0.24 um from its unit's plate instead of 0.21 um (the present drawing) | 5.3 fF and 5.4 fF | 5.0 fF |

The first drawing of all, with tracks 0.5 um apart and no empty places, gave 21.0 fF more. The present drawing still adds half the 10.3 fF refresh capacitor. What remains is mostly fixed by the capacitor cell itself, about 2.5 fF to vss, of which 0.9 fF is the units' own Metal5 plates, and 1.2 fF to the plate's own top plate, where the TopMetal1 tab that the rules require crosses the cell's Metal5 margin. In the build of 2026-12-28 the sizing stage's first round read 9.70 fF beyond each refresh capacitor of `fc_ota` and 9.82 fF of `fc_ota_lp` at ss_2v97_125c, the drawing's addition with the switches' own 4.9 fF. The second round sized both designs for that and read 9.70 fF on its drawing, which ended the rounds.

### Timing trial on the extracted core

Before the CMFB was drawn, the benches that run longest were timed on the drawn core. `signoff extract` wrote the RC-extracted `fc_core`, which joined the schematic `sc_cmfb` under the schematic `fc_ota`, and `/tmp` scripts ran each bench with ngspice at the typical corner under `taskset -c 0,1`, two runs at once. Each schematic run took the same bench on the schematic netlists beside it.

The extraction keeps no drawn unit as one device. Every gate finger becomes one transistor, so a unit of 21 fingers gives 21 devices, and `fc_core` gives 1390 transistors for its 1390 fingers, with 12,924 resistors and 800 capacitors. `fc_core_lp` gives 617 transistors and 4,241 resistors. The core's schematic holds 36 devices, each with its finger count.

| Bench | `fc_ota` schematic | `fc_ota` extracted core | `fc_ota_lp` schematic | `fc_ota_lp` extracted core |
|---|---|---|---|---|
| startup, 400 periods | 18.5 s | stopped at the trial's 600 s limit | 18.5 s | 941.4 s |
| slew | 2.3 s | 396.7 s | 2.2 s | 121.7 s |
| clocked gain, 20 periods | 7.9 s | stopped at 0.9 ps, time step too small | 7.4 s | 337.7 s |
| loop | 0.6 s | 112.7 s | 0.5 s | 144.7 s |
| one offset sample | 0.2 s | 17.0 s | 0.2 s | 6.0 s |

The trial of `fc_ota_lp` ran after the clocked gain bench had its current tolerance raised to 1 pA, and its loop run found the operating point with the bias off, 2.0 % of the predicted current, which its `biased_loop` row fails. A run of the clocked gain bench of `fc_ota` with the new tolerance alone on one core took 270 s, and a run of its start-up bench alone on one core was still going after 40 minutes when the trial stopped it. The extracted runs are 30 to 290 times slower than the schematic ones. One sign-off of a design runs about 170 simulations with its faults: nine corners of the loop, cmloop, supply, swing, noise, slew, settle, startup and clocked gain benches, 39 offset runs, 30 PSRR samples, the prediction, and the faults' reruns of offset, loop and prediction. Weighted by the trial's times, that is about 7 hours of one core for `fc_ota`, of which the start-up bench alone takes at least 1.5 hours, and about 6 hours for `fc_ota_lp`, whose loop run took longer. Both designs then need about 6.5 hours on two cores and 1.6 hours on eight, against the 40 min and 15 min of the budget.

Two changes to the simulation were tried and left out. The KLU solver ran the extracted slew bench in 124.7 s instead of 396.7 s, but the supply bench's operating point then failed both gmin and source stepping on the extracted top cell, where the default solver found it in 21 s. Extracting without wire resistance cut the start-up bench from 1090 s to 658 s in runs alone on one core with KLU, and the specification's extraction keeps the resistance. The drawing can give the extractor fewer resistors, but the transistors dominate: without any resistor the start-up bench still took 658 s against 18.5 s on the schematic. Multi-finger units don't help, since the extraction splits every finger. Fewer, wider fingers would, which is a change of the sizing's finger width and of the tables' finger-width axis. So CI keeps judging the rows on the schematic, and `make signoff-extracted` judges the extracted block outside CI. `signoff/pending` holds that as the row `lerk:ci:extracted_block`.

### Sign-off after extraction

`make signoff-extracted` runs `signoff run signoff/DESIGN.toml -D block_layout=build/DESIGN/gds/DESIGN.gds` on each design, so that every bench runs on the RC-extracted top cell at all nine corners with its samples and faults. It was run on 2026-12-26 on the earlier sizing, before the sizing read the drawn refresh load, in two copies of the project side by side, on six or seven cores shared with other runs, before the clocked gain bench flipped its drive. The run of `fc_ota_lp` finished after 2.1 hours, SIGNOFF OPEN with all five faults caught. The run of `fc_ota` was stopped after 2.2 hours, with the loop, cmloop, supply, offset, noise and predict benches done at every corner and sample, the slew and settle benches at five corners and the PSRR bench at nine of its 30 samples. Each start-up run of `fc_ota_lp` passed sign-off's 30 min limit under that load and gave no figure, and every swing run of both designs ended killed, with exit code -9, and no figure. The configurations now give the transient benches longer limits for this run. The clocked gain figures of `fc_ota_lp` below come from `signoff sim signoff/fc_ota_lp.toml clocked_gain -D block_layout=build/fc_ota_lp/gds/fc_ota_lp.gds` with the flipped drive, two corners at a time, 9 to 40 min a corner. The same runs of `fc_ota` at tt and ss_2v97_125c were stopped unfinished after 38 min.

| Row | Limit | `fc_ota` schematic | `fc_ota` extracted | `fc_ota_lp` schematic | `fc_ota_lp` extracted |
|---|---|---|---|---|---|
| dc_gain (dB) | at least 70 | 72.21 at fs_2v97_125c | 72.07 at fs_2v97_125c | 72.08 at fs_2v97_125c | 72.00 at fs_2v97_125c |
| unity_gain_bandwidth (MHz) | at least 60 and 40 | 121.7 at ss_2v97_125c | 112.0 at ss_2v97_125c | 99.8 at ss_2v97_125c | 92.8 at ss_2v97_125c |
| phase_margin (deg) | at least 60 | 63.3 at ff_3v63_m40c | **58.0 at ff_3v63_m40c** | 66.5 at ff_3v63_m40c | 63.3 at ff_3v63_m40c |
| supply_current (mA) | at most 1.5 and 0.6 | 1.205 at ff_3v63_m40c | 1.183 at ff_3v63_125c | 0.501 at ff_3v63_m40c | 0.499 at ff_3v63_125c |
| offset_systematic (mV) | at most 1 | 0.000 | 0.007 at ff_3v63_125c | 0.000 | 0.037 at ss_2v97_m40c |
| offset_sigma, 30 samples (mV) | at most 2 | 1.196 | 0.671 | 1.352 | 0.805 |
| gain_prediction and bandwidth_prediction at tt | 3 dB and 20 % | 0.01 dB, 6.4 % | not reached | 0.00 dB, 6.5 % | 0.08 dB, 1.0 % |
| clocked_gain (dB) | at least 70 | 72.20 at fs_2v97_125c | no figure | 72.09 at fs_2v97_125c | **68.66 at fs_2v97_125c** |
| cmc_in_rails (V) | at least 0 | 0.738 at ff_3v63_125c | 0.759 at fs_2v97_125c, of five | 0.731 at ff_3v63_125c | 0.734 at ff_3v63_125c |
| biased_settle (%) | at least 50 | 100.3 | **-3.9 at sf_3v63_m40c**, of five | 100.3 | **-7.7 at tt**, of eight |
| output_swing, startup | | met, and missed at 21.8 mV | no figure | met | no figure |

Three rows moved past their limits on the extracted block of the earlier sizing. The phase margin of `fc_ota` lost 5.3 degrees to the drawn wiring on the fold nodes and outputs, which the sizing does not see yet. The worst clocked gain of `fc_ota_lp` fell 3.4 dB, since the drawn refresh plates switched 15 fF more than the sizing's refresh load. The settle bench's operating point failed gmin and source stepping on the extracted block, and ngspice's transient fallback left the bias dead at several corners, which the `biased_settle` row caught and which made that bench's settling times meaningless there. The offset sigma falls on the extracted netlists, which hold one device per finger, each with its own mismatch draw. The cause of the drop was not traced in this session.

Four changes answer those misses. The sizing stage sizes against the refresh load of the drawn `sc_cmfb`, the refresh capacitors are drawn as a quad between the switch rows, which cut the drawing's addition from 15.2 fF to 5.2 fF, the sink row's rail runs between the two fold nodes' buses, and the settle bench resets its integrating capacitors for the operating point. The sizing and drawing of that day were then run on the extracted block at the corners where the three rows had been worst, with `signoff sim signoff/DESIGN.toml BENCH -D block_layout=build/DESIGN/gds/DESIGN.gds --corner CORNER` on 2026-12-26, one or two corners at a time. Both designs have been sized again since, `fc_ota_lp` with smaller sense capacitors and `fc_ota` with a lower pair current, and a whole `make signoff-extracted` of the present designs was not run, so their other corners, benches, samples and faults have no extracted figure.

| Row | Limit | Corner | `fc_ota` earlier | `fc_ota` of 2026-12-26 | `fc_ota_lp` earlier | `fc_ota_lp` of 2026-12-26 |
|---|---|---|---|---|---|---|
| phase_margin (deg) | at least 60 | ff_3v63_m40c | 58.0 | 60.05 | 63.3 | 63.71 |
| dc_gain (dB) | at least 70 | ff_3v63_m40c | | 73.00 | | 72.42 |
| clocked_gain (dB) | at least 70 | fs_2v97_125c | no figure | 71.65 | 68.66 | 70.67 |
| clocked_gain (dB) | at least 70 | ss_2v97_125c | no figure | 71.67 | | 70.68 |
| biased_settle (%) | at least 50 | sf_3v63_m40c for `fc_ota`, tt for `fc_ota_lp` | -3.9 | 98.27 | -7.7 | 99.96 |
| settling_time (ns) | at most 25 and 50 | the same | meaningless | 15.21 | meaningless | 20.26 |

The phase margin of `fc_ota` cleared its row by 0.05 degrees, so the drawn wiring on the fold nodes, which the sizing does not see, decided it, and the sizing's phase aim has since widened to 5 degrees. The clocked gain of `fc_ota_lp` cleared its row by 0.67 dB at its worst corner, where the prediction gave 70.9 dB, and that of `fc_ota` by 1.65 dB. The two corners of `fc_ota`'s clocked gain took 59 min side by side, and those of `fc_ota_lp` 19 min. On the present sizing the clocked gain bench on the reduced netlist of `fc_ota` read 71.12 dB at fs_2v97_125c and 71.14 dB at ss_2v97_125c (`signoff sim signoff/fc_ota.toml clocked_gain --corner CORNER -D block_layout=build/fc_ota/gds/fc_ota.gds -D block_extracted=build/fc_ota/extracted/fc_ota.spice` on 2026-12-27, 17 min for the two corners side by side). That clears the row by 1.12 dB, 0.5 dB less than Magic's netlist of the drawing of 2026-12-26, since the lower pair current costs gain.

Before the drive was flipped, the clocked gain bench read the extracted `fc_ota_lp` at 73.9 to 79.5 dB. The block's own offset on the extracted netlist, 37 uV at ss_2v97_m40c, is close to the 50 uV input difference that the loop leaves, so the ratio of output to input difference read the offset as gain. The bench now flips the sign of its drive after 20 periods and takes the gain from the change between the halves, which leaves the offset out. `tests/test_benches.py` holds it to gm ro on a stage with 30 uV of input offset of either sign, where the first half alone reads more than 3 dB off. On the schematic it reads 73.29 dB for `fc_ota` at tt, the same as before to 0.001 dB.

### Reduction of the extracted top cell

`make reduce` gives sign-off a netlist of the drawn top cell that it can simulate in reasonable time. For each design it runs `signoff extract` on the drawn `fc_ota` or `fc_ota_lp` into `build/DESIGN/extracted/magic/`, and `lerk_sizer/reduce.py` writes the reduction to `build/DESIGN/extracted/DESIGN.spice` under a temporary name that it then renames. Magic writes one transistor for each gate finger and a resistor network on every net. The reduction works in five steps.

1. It groups the fingers that share a drain or source diffusion into drawn units, and matches each unit to a reference to one of the kit's MOS PCells in the GDS, by model, length, finger width and finger count, with the parameters from the layout stage's `devices.json`.
2. It merges each unit into one device named after its first finger, with the unit's finger count as `ng`, the summed width, and the summed junction areas and perimeters on the net where each junction sits.
3. It joins each unit's terminal nodes of one kind, the diffusion on one net, the gate or the bulk, into the merged device's terminal, and drops the resistors inside one merged terminal.
4. It eliminates the plain nodes whose resistors lead to one unit's terminals alone, exactly at DC, and keeps the resistors of every wire between units or to a port. Resistors in parallel are combined.
5. It moves each capacitor on an eliminated node to the node of least resistance among the kept ones of its own net, and checks that every net keeps its capacitance to 0.1 percent.

Every node, device and resistor name in the reduced netlist is one of Magic's. The ports and the top cell's labelled inner nets keep their nodes, since the benches probe `cmc` and `vrep`. A line that the reduction can't read, a finger that belongs to no drawn unit, a drawn unit with no fingers, or a unit whose fingers differ in length, width, parameters or nets stops the stage with a message naming the line.

| Top cell | Fingers | Drawn units | Resistors, Magic's | Resistors, reduced | Capacitors |
|---|---|---|---|---|---|
| `fc_ota` | 1,342 | 336 | 9,591 | 5,511 | 1,095 |
| `fc_ota_lp` | 637 | 151 | 4,538 | 2,402 | 1,083 |

The figures come from `make reduce` on 2026-12-27. Magic's resistance extraction of the same GDS splits and names its resistor networks differently from run to run when the kernel randomises its addresses, and two CI runs of the same commit gave `fc_ota` 12,625 and 12,624 resistors. So every `signoff extract` of the project now runs under `setarch -R`, which turns that randomisation off, and `tests/test_reduced_extraction.py` extracts `fc_ota_lp`'s top cell twice into folders `run1` and `run2` and holds the two netlists equal byte for byte. Two extractions of one drawing in one environment into folders whose names have one length then give the same netlist. The builds of two fresh clones in folders of different names still gave netlists of `fc_ota` that differ by a few elements, and in the `.ci/run` of `scripts/time_stages.sh` on 2026-12-27 two extractions into folders named `first` and `second` gave netlists of 424,646 and 424,466 bytes, where the same two runs in this machine's own shell had given the same bytes. In one of this shell's runs, folders `run1` and `run2` beside `first` and `second` gave a netlist other than theirs, the same for both. So the netlist can follow the names of the folders Magic writes to as well as the clone's folder and the environment, and folders whose names have one length have given the same bytes in every run so far. The test keeps the case of `first` and `second` as an expected failure, and `signoff/pending` lists it as the row `lerk:check:extraction_folder_length`. `fc_ota` keeps 198 of its 336 devices in the sink row, which is drawn as one-finger units.

`signoff` takes the reduced netlist through the top cell's key `extracted`, which the configurations set from the variable `block_extracted`. `signoff run signoff/DESIGN.toml --only lvs,pex -D block_layout=build/DESIGN/gds/DESIGN.gds -D block_extracted=build/DESIGN/extracted/DESIGN.spice` passed on both designs on 2026-12-26, matching the reduced netlist to the schematic and its capacitance to Magic's.

#### Second simulation of the reduction

`make reduction-check` runs each design's benches on both netlists of the top cell, Magic's and the reduced one, each standing alone in place of the schematic. It runs the loop bench at tt and at ff_3v63_m40c, where the phase margin is least, and the supply, offset and slew benches at tt. Rows keyed `lerk:reduction:DESIGN:FIGURE@CORNER` hold each reduced figure to Magic's.

| Figure | Largest difference of the reduced netlist from Magic's |
|---|---|
| DC gain | 0.05 dB |
| unity-gain frequency | 1 percent |
| phase margin | 0.2 degrees |
| supply current | 0.5 percent |
| systematic offset | 0.05 mV |
| slew rate | 2 percent |

Rows keyed `lerk:unreduced:DESIGN:ROW@CORNER` hold Magic's figures of the same runs to the specification's own limits, since a reduced figure inside its tolerance could still pass a row that Magic's netlist misses. A row that fails fails the command unless `signoff/pending` lists its key, and a listed key whose row passes fails it too. Stretch rows are printed and gate nothing. A missing netlist or bench, a run that fails, or a figure that is missing or not a number fails the command.

The runs of 2026-12-27 on the present sizing passed every row of both designs.

| Figure | `fc_ota` Magic's | `fc_ota` reduced | `fc_ota_lp` Magic's | `fc_ota_lp` reduced |
|---|---|---|---|---|
| DC gain at tt (dB) | 72.064 | 72.079 | 71.752 | 71.754 |
| DC gain at ff_3v63_m40c (dB) | 72.574 | 72.590 | 72.423 | 72.425 |
| unity-gain frequency at tt (MHz) | 125.68 | 126.06 | 115.10 | 115.21 |
| unity-gain frequency at ff_3v63_m40c (MHz) | 145.77 | 146.31 | 133.67 | 133.82 |
| phase margin at tt (deg) | 62.83 | 62.88 | 65.46 | 65.48 |
| phase margin at ff_3v63_m40c (deg) | 60.66 | 60.65 | 63.60 | 63.60 |
| supply current at tt (mA) | 1.0777 | 1.0781 | 0.4978 | 0.4980 |
| systematic offset at tt (mV) | 0.041 | 0.048 | 0.035 | 0.023 |
| slew rate at tt (V/us) | 130.54 | 130.43 | 114.71 | 114.69 |

These figures come from `make reduction-check` on 2026-12-27, one design at a time on eight cores shared with other runs, in 441 s for `fc_ota` and 159 s for `fc_ota_lp`. Magic's netlist of `fc_ota` clears the 60 degree row by 0.66 degrees at ff_3v63_m40c, where the schematic's loop bench reads 65.50 degrees, so the drawn wiring takes about 4.8 degrees there. The two clones of `scripts/time_stages.sh` on the same day read 60.61 and 60.53 degrees there, so the spread between extractions of one drawing stays far inside that margin. The sizing's aim of 5 degrees over the row covers the wiring until the prediction carries it. On the sizing before, with a pair current of 274 uA and an aim of 3 degrees, the same check read 59.88 degrees on Magic's netlist and 60.07 on the reduced one, and Magic's netlist missed the row. That drawing's sources and NMOS cascodes were one-finger units, and its reduced netlist read the phase margin 0.19 to 0.20 degrees higher than Magic's, just inside the 0.2 degree tolerance. The present drawing's reduced netlist lies within 0.05 degrees of Magic's, and every reduced figure of both designs lies within 40 percent of its tolerance. Magic places its coupling capacitors differently from run to run, and an earlier extraction of the same GDS of `fc_ota_lp` on the same day gave phase margins 0.04 to 0.05 degrees higher on both netlists at both corners.

With a copy of Magic's netlist in place of the reduced one, every difference of `fc_ota_lp` came out exactly zero, so the check adds no error of its own. `tests/test_reduction_check.py` holds each tolerance and limit just inside and just past its edge, takes the worst of the two clock phases in both orders, and fails on a missing or garbled figure, a missing netlist and the pending list's misuses. `tests/test_reduction_strap.py` reduces a common-source stage drawn in Magic's form and runs it in ngspice. The reduced netlist holds both rows, and with the one strap of a load's source dropped it fails both, the supply current by 33.3 percent and the gain by 0.49 dB. A strap lost beside a parallel one moved the supply current by 0.15 percent in a run outside the test, which the rows do not catch, and `signoff/pending` keeps that as the row `lerk:check:reduction_parallel_strap`.

#### Offset in three forms

The kit draws its length and width mismatch once for each instance, whatever the instance's size. So the schematic carries one draw for each device, the reduced netlist one for each drawn unit, and Magic's netlist one for each finger, and the same layout reads three offset sigmas. `signoff sim signoff/fc_ota_lp.toml offset --corner tt` over sign-off's 30 samples on 2026-12-26 gave these.

| Netlist of `fc_ota_lp` | Mismatch draws | Offset sigma at tt | Systematic offset at tt |
|---|---|---|---|
| schematic | one for each device | 1.35 mV | 0.000 mV |
| reduced | one for each drawn unit | 1.18 mV | 0.023 mV |
| Magic's | one for each finger | 0.944 mV | 0.035 mV |

The sign-off row judges the form that sign-off simulates, which on the drawn block is the reduced netlist. The prediction gives all three forms, and the sizing aims at the reduced netlist's, as the section Prediction says.

#### Bench times on the reduced netlist

Every bench of both designs ran at tt with `signoff sim signoff/DESIGN.toml BENCH --corner tt -D block_layout=build/DESIGN/gds/DESIGN.gds -D block_extracted=build/DESIGN/extracted/DESIGN.spice -j 2` under `taskset -c 0,1` on 2026-12-26, each right after the same command without the two variables, which runs the schematic. Rows with mismatch samples were left out with `--samples 0`. The PSRR bench, which only has such rows, ran two samples under `taskset -c 4,5`. Other runs shared the machine's other cores. Each time includes `signoff`'s own work around the simulation. The reduced netlist of `fc_ota` then held 844 devices, against 336 in the present drawing, and these benches were not run again on the present drawing.

| Bench | `fc_ota` schematic | `fc_ota` reduced | `fc_ota_lp` schematic | `fc_ota_lp` reduced |
|---|---|---|---|---|
| loop | 1.6 s | 108.6 s | 2.1 s | 14.0 s |
| cmloop | 232.3 s | 210.9 s | 62.9 s | 75.3 s |
| supply | 1.2 s | 25.4 s | 1.6 s | 8.0 s |
| offset, one run | 1.0 s | 24.3 s | 1.4 s | 7.8 s |
| swing | 14.7 s | 1686.6 s | 18.2 s | 212.8 s |
| noise | 2.0 s | 56.5 s | 1.7 s | 12.1 s |
| PSRR, two samples | 1.6 s | 52.6 s | 1.8 s | 10.4 s |
| slew | 4.8 s | 343.2 s | 4.3 s | 46.4 s |
| settle | 2.1 s | 109.9 s | 1.7 s | 17.4 s |
| clocked gain | 20.7 s | 2310.0 s | 19.0 s | 259.0 s |
| predict | 2.5 s | 115.9 s | 1.8 s | 14.9 s |
| start-up | 28.6 s | 4332.0 s | 23.0 s | 340.5 s |
| all of them | 313 s | 9376 s | 140 s | 1019 s |

The cmloop bench takes about as long on the schematic as on the reduced netlist, so its time goes into work that does not grow with the top cell's netlist. The start-up, clocked gain, swing and slew benches grow most. One corner of every bench took 17 min for `fc_ota_lp` and 2.6 hours for `fc_ota`, and a whole sign-off runs nine corners and 30 samples of the offset and PSRR benches. On two cores that comes to about 2.7 hours for `fc_ota_lp` and about 24 hours for `fc_ota` on the reduced netlist, against the 35 minutes that sign-off of both designs is given. The transistors of the one-finger units of `fc_ota` and the wire resistors that the reduction keeps set this, so the reduction alone does not bring the extracted block into CI.

At tt the reduced netlists met every row that these runs judged except the start-up row, which read 43.05 mV for `fc_ota` and 23.63 mV for `fc_ota_lp` against 20 mV. `signoff/pending` keeps both. The clocked gain read 72.85 dB and 72.08 dB, the phase margin 62.50 and 65.63 degrees, and the settling time 16.9 ns and 20.3 ns.

## Setting up

You need the tools below on PATH and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, specification rows and planted faults |
| ngspice 45 | device sweeps |
| KLayout | the kit's PCells, in batch (`klayout -zz -r`) |
| Magic and Netgen | run by `signoff` for LVS and extraction |
| Python 3.11 or later with its `venv` module, make, patch | the tool itself and the planted faults |

The Python packages are numpy, scipy, jinja2, gdstk, klayout, matplotlib, pillow and pytest, all served by PyPI at the versions in `requirements.txt`. You don't install them yourself. On first use the Makefile creates a virtual environment in `.venv/` under the project with the `python3` it finds on PATH, installs `requirements.txt` into it and runs every stage with `.venv/bin/python`. It also puts `.venv/bin` first on PATH for its commands, so the `python3` that sign-off's post commands call is the venv's too. Your system's Python is left as it is. So on a fresh machine two commands do all set-up and work.

```sh
make          # build both designs and sign them off
make check    # run the tests, build both designs and sign both off whole
```

`signoff` is a tool this project needs and does not contain. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While items are still open, a run ends with `SIGNOFF OPEN`, which means that everything that failed is a row of `signoff/pending`. `make` and `make check` fail on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

When `requirements.txt` changes, the next `make` installs it again into the same venv. `make clean` leaves `.venv/` in place. If you remove it, or the Python it was made from goes away, the next `make` creates it anew. To run a command of the section Stages by hand, activate the venv first with `source .venv/bin/activate`.

On Debian the system's own `python3` refuses `pip install` as an externally managed environment, which is why the packages go into the venv. The venv needs Debian's package `python3-venv`, and `.ci/run` installs it with apt. You can try the set-up as a new user would, in a fresh clone with PATH holding only the system's folders and an empty HOME. On 2026-12-26 this was done on a machine whose system `python3` is Debian's Python 3.13.5, with the command below and `packages`, `tables` and `test` as TARGET in turn. Each run's HOME was a new, empty folder.

```sh
env -i HOME="$(mktemp -d)" PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin PDK_ROOT="$PDK_ROOT" PDK=ihp-sg13g2 taskset -c 4,5 make TARGET
```

| Target | Result | Wall time |
|---|---|---|
| `make packages` | `.venv/` made with Python 3.13.5, every pin of `requirements.txt` installed from PyPI's wheels for 3.13 | 23.7 s |
| `make tables` | all 30 device tables written | 312.2 s |
| `make test` | 684 passed, 2 xfailed | 146.2 s |

All three passed. Every pinned package has a wheel for Python 3.13, so no pin changed. The install time includes creating the venv and downloading every wheel, since the empty HOME left pip no cache. A throwaway rule given to `make --eval` in that clone printed `.venv/bin/python3` as the `python3` of a recipe. The same `make packages` with pyenv's Python 3.11.7 first on PATH made the venv with that Python and passed too. A whole `./.ci/run` in a fresh clone of the commit that brought in the venv, under the same `env -i` line without `taskset`, made the venv with Python 3.13.5 and passed in 31.5 min on all cores, with 712 tests passed and 2 xfailed and both sign-offs OPEN.

## Sizing your own OTA

Each design is one specification file, `specs/DESIGN.toml`, and the file's name is the design's name. It holds the conditions of the block in a `[conditions]` table and the rows it is judged by as `[[spec]]` tables, with the row names and keys of the limits files under `signoff/`.

| Key of `[conditions]` | Meaning | Range the reader accepts |
|---|---|---|
| `cell_suffix` | suffix of every cell name, such as `"_lp"` | empty, or an underscore and lowercase letters or digits |
| `load_pf` | load capacitance on each output | above 0, up to 100 pF |
| `supply_v` | `{min, typical, max}` of vdd | above 0, in order, up to 3.63 V |
| `temperature_c` | `{min, typical, max}` | temperatures of the device tables, -40, 27 and 125 C |
| `clock_mhz` | clock of the integrator and the CMFB | above 0, up to 200 MHz |
| `output_common_mode_v` | vcm | above 0, below the lowest supply |
| `input_common_mode_v` | common mode at the inputs | above 0, below the lowest supply |
| `bias_current_ua` | reference current sunk into `ibias` | above 0, up to 1000 uA |
| `current_budget_ma` | what the sizing may spend, vdd current and `ibias` together | above 0, up to the `supply_current` row's max |

The rows `dc_gain`, `unity_gain_bandwidth`, `phase_margin`, `output_swing`, `supply_current` and `offset_sigma` must be present, because the sizing aims at them. The benches close their loops with wires, so the netlist stage refuses an input common mode that differs from vcm. An unknown or missing key, a wrong type and a value out of range stop the reader with a message that names the key.

```toml
# Folded-cascode OTA, 4 pF per side

[conditions]
cell_suffix = "_4p"
load_pf = 4
supply_v = {min = 2.97, typical = 3.3, max = 3.63}
temperature_c = {min = -40, typical = 27, max = 125}
clock_mhz = 5
output_common_mode_v = 1.65
input_common_mode_v = 1.65
bias_current_ua = 20
current_budget_ma = 1.6

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 70
unit = "dB"
about = "differential open-loop gain at 10 Hz, from the loop gain of the unity-feedback differential loop"
```

The full file of this example is `tests/cases/specs/fc_ota_4p.toml`. To take a new specification through the flow, put it under `specs/` and run these commands.

```sh
make limits DESIGNS=fc_ota_4p                 # write signoff/fc_ota_4p.limits.toml from the specification
make sizing prediction netlists DESIGNS=fc_ota_4p
make operating-check DESIGNS=fc_ota_4p
```

The limits file that `make limits` writes says in its first line which command wrote it, and carries the nine corners built from your supply and temperature ranges with `cload` from your load. `fc_ota` and `fc_ota_lp` have locked limits files instead. For them the reader stops on any difference between the specification and the lock, in the load, a supply or temperature end or any key of a row, and `make limits` refuses to write. A generated limits file that no longer matches its specification stops the reader too, and asks you to run `make limits` again. A new design also needs a sign-off configuration `signoff/DESIGN.toml` that lists its cells, as the two carried designs do.

## Stages

Each stage reads the files of the one before it and writes its own under `build/DESIGN/`, so you can rerun a stage alone. The device tables belong to the kit rather than to a design, so `make tables` writes under `build/tables/` and serves both. `DESIGNS=fc_ota` narrows any other target to one design.

| Target | Writes | Command |
|---|---|---|
| `make packages` | `.venv/`, the venv with the packages of `requirements.txt`, which every target that runs Python makes first when it is missing or older than `requirements.txt` | `python3 -m venv .venv`, then `.venv/bin/python -m pip install -r requirements.txt` |
| `make tables` | `build/tables/*.npz`, the device tables of both devices at every corner and temperature | `python3 -m lerk_sizer tables` |
| `make limits` | `signoff/DESIGN.limits.toml` of a design without a locked one | `python3 -m lerk_sizer limits DESIGN` |
| `make sizing` | `build/DESIGN/sizing.json` | `python3 -m lerk_sizer size DESIGN` |
| `make prediction` | `build/DESIGN/prediction.json`, and prints a table of every corner | `python3 -m lerk_sizer predict DESIGN` |
| `make netlists` | `build/DESIGN/netlist/CELL.spice` of all four cells and `build/DESIGN/benches/BENCH.sp` of every bench, from `templates/` | `python3 -m lerk_sizer netlist DESIGN` |
| `make layout` | `build/DESIGN/gds/CELL.gds` of all four cells | `python3 -m lerk_sizer layout DESIGN` |
| `make lef` | `build/DESIGN/lef/CELL.lef` of all four cells | `python3 -m lerk_sizer lef DESIGN` |
| `make ring-check` | nothing; prints PASS or FAIL with the place of a gap | `python3 -m lerk_sizer check-ring DESIGN` |
| `make label-check` | nothing; prints PASS, or FAIL for each inner net a bench reaches that the top cell does not label on metal | `python3 -m lerk_sizer check-labels DESIGN` |
| `make spacing-check` | nothing; prints PASS for each cell, or FAIL with each space too small beside wide metal | `python3 -m lerk_sizer check-spacing DESIGN` |
| `make kit-lvs` | nothing; prints PASS or FAIL for each cell, with the deck's messages on a mismatch | `python3 -m lerk_sizer kit-lvs DESIGN` |
| `make operating-check` | nothing; prints each corner's least headroom and PASS or FAIL | `python3 -m lerk_sizer operating-check DESIGN` |
| `make bench-check` | nothing; prints the clocked gain against the loop bench, the phase margin at each corner and the offset sigma of each form against the prediction, each with PASS or FAIL | `python3 -m lerk_sizer bench-check DESIGN` |
| `make reduce` | `build/DESIGN/extracted/magic/DESIGN.spice`, Magic's RC netlist of the drawn top cell from `signoff extract`, and `build/DESIGN/extracted/DESIGN.spice`, its reduction | `python3 -m lerk_sizer reduce DESIGN` |
| `make reduction-test` | nothing; runs the reduction's test on the built `fc_ota_lp`, which reads what `make reduce` wrote and so runs after it, apart from `make test` | `python3 -m pytest -v tests/test_reduced_extraction.py` |
| `make reduction-check` | nothing; prints each row of the second simulation on both netlists of the top cell with PASS or FAIL | `python3 -m lerk_sizer reduction-check DESIGN` |
| `make signoff` | `build/signoff/DESIGN/`, `build/logs/signoff-DESIGN.txt` | `signoff run signoff/DESIGN.toml` |
| `make signoff-extracted` | `build/signoff/DESIGN/`, `build/logs/signoff-extracted-DESIGN.txt`, one design after the other, outside CI | `signoff run signoff/DESIGN.toml -D block_layout=build/DESIGN/gds/DESIGN.gds` |
| `make test` | nothing | `python3 -m pytest -v tests` |
| `make pair-sweep` | prints the pair's table above | `python3 -m lerk_sizer.pair_sweep` |
| `make plots` | `docs/gm_id_sg13_hv_nmos.png`, `docs/gm_id_sg13_hv_pmos.png`, and `docs/CELL.png` of every drawn cell of every design | `python3 -m lerk_sizer.plots` |
| `make squarelaw-report` | `docs/square-law.md` | `python3 -m lerk_sizer.squarelaw_report` |
| `make table-accuracy` | nothing; prints the lookup's errors against ngspice, as in the section Accuracy below | `python3 -m scripts.table_accuracy` |
| `make benchmark-tables` | nothing; prints the timing table of the section Speed below | `python3 -m scripts.benchmark_tables` |

The design list is every file under `specs/`. `make sizing` sizes the designs side by side, one process each, after it has built any table that is missing or stale, and `make prediction`, `make layout`, `make kit-lvs`, `make bench-check`, `make reduce`, `make reduction-check` and `make signoff` run one process a design the same way.

The layout stage runs the kit's PCells in batch KLayout with `KLAYOUT_PATH` set to the kit's KLayout folder, writes one GDS of device cells, and then places, wires and rings them with gdstk on the kit's 5 nm manufacturing grid. The LEF is written from that GDS with its size, its pins and one obstruction over all metal of each layer. The committed LEF of every cell in `lef/` must equal the built one, which sign-off's `rebuilt` check holds.

## Sizing

The sizing stage works by gm/ID. Each family of devices has an inversion level and a list of lengths to try. The current density at that gm/ID, read from the typical corner's table at the device's own drain and bulk voltages, gives the width, rounded to whole 5 um fingers. Every mirror is a whole multiple of a unit that carries the reference current, so the mirror ratios are exact in the drawn devices.

| Family | Devices | Type | gm/ID (1/V) | Lengths tried (um) |
|---|---|---|---|---|
| pair | input pair | PMOS | 12 | 0.45 |
| source | tail, output sources, PMOS bias mirrors | PMOS | 8 | 1.8 |
| pcascode | PMOS cascodes | PMOS | 12 | 0.6 |
| ncascode | NMOS cascodes | NMOS | 12 | 1.0, 1.3, 1.8 |
| sink | fixed and `cmc`-driven sinks, reference and replica | NMOS | 7 | 2.5, 3.5 |

The cascode gate diodes are one 2 um finger each, with the length that puts the sinks at 0.38 V and the sources at 0.3 V at the typical corner. The `cmc`-driven part carries a fifth of the sink current. Each output branch carries the pair's current, so the tail current sets the slew in both directions alike.

The stage spends no more than the current budget, and no more than 98 percent of the supply-current row's max. On the schematic the supply bench drew 0.27 to 0.72 percent more than the prediction over the nine corners of both designs (`signoff sim signoff/DESIGN.toml supply` on 2026-12-26), so a budget equal to the row would fail it. The 2 percent margin leaves room for that spread, and `tests/test_sizing.py` sizes `tests/cases/specs/fc_ota_full_budget.toml`, whose 0.5 mA budget is its row, to a predicted 0.49 mA.

The stage tries the pair current at rising shares of what the spendable current leaves after the four bias branches and `ibias`, first at the shortest lengths and then at longer ones. For each candidate it places the capacitors, predicts every corner of the limits and takes the first candidate that clears every aim below at all nine corners. Where none does, it writes the candidate that misses the fewest aims, and of those the one whose furthest miss, as a share of its aim, is least, and prints each miss.

| Row | Aim of the sizing |
|---|---|
| dc_gain | the row's min plus 2 dB, with the refresh load |
| unity_gain_bandwidth | 1.25 times the row's min |
| phase_margin | the row's min plus 5 degrees |
| output_swing | 1.1 times the row's min |
| supply_current | the specification's current budget, but at most 98 percent of the row's max |
| offset_sigma | 1.6 mV, or the row's max if that is tighter, in the unit form of the section Prediction |
| slew_rate, where the specification has it | 1.1 times the row's min |
| every device of the signal path and the bias | 0.1 V of VDS above VDSsat |

The phase aim keeps 5 degrees over the row because the prediction does not yet carry the drawn wiring on the fold nodes and outputs, which took 4.4 degrees from the extracted `fc_ota` at ff_3v63_m40c when the aim was 3 degrees. That sizing cleared the row after extraction by 0.05 degrees at best, and Magic's netlist of one drawing missed it by 0.04 to 0.12 degrees, depending on the folder it was extracted into. With the wider aim the sizing of `fc_ota` takes the next lower pair current, 248 uA against 274 uA, and its extracted phase margin at that corner reads 60.66 degrees, as the section Reduction of the extracted top cell says. `fc_ota_lp` already cleared the wider aim and kept its sizing.

Each output carries a refresh load of 1/(fclk C), where C is the refresh capacitor plus the capacitance its switches add, because the switches' junctions and channel charge are charged and dumped with it every period. Before its search the stage measures that addition on the CMFB cell itself, rendered from its template with a 10 fF refresh capacitor and the 1 um switches. A 10-period ngspice transient at each of the nine corners holds the outputs 0.1 V either side of vcm and reads the charge each output gives per period, and the stage keeps the largest addition over the corners. The refresh capacitor is then the largest that keeps the gain aim with this load at every corner, and at least 10 fF. That first round's addition is only the switches'. After the round the stage draws `sc_cmfb` at the sizes it chose, extracts it with `signoff extract`, and runs the same transient on the extracted cell at the nine corners. When the drawn cell switches more than 5 % over the addition sized for, it sizes again with the drawn addition, draws and measures again, for at most three rounds. The addition sized for only grows, so two drawings can't make the rounds cycle, and a drawing that still adds more after the third round stops the stage with its figures. Each design extracts into `build/DESIGN/extracted/cells/`, so that two designs whose cells share a name never read each other's drawing. The extraction's old netlist and its record are removed before each run, so that a failed extraction can never leave an earlier drawing's to be read. The record, `CELL.json` beside the netlist, holds the SHA-256 of the GDS and the netlist that the cell's entry in `signoff/DESIGN.toml` names, and whatever reads the extraction first compares it with the files there now. A missing, garbled or differing record stops the stage with the files' names. `tests/test_extraction_record.py` extracts two designs with the same cell names and different refresh capacitors side by side and sees each read its own. `sizing.json` records each round under `refresh_rounds`. The sense capacitor is the larger of four refresh capacitors and half the gate capacitance of the `cmc`-driven sink on its side. A hold capacitor of 200 refresh capacitors from `vrep` to vss keeps the replica's output still while the refresh capacitors charge from it. All three are square `cap_cmim` on a 10 nm grid.

`build/DESIGN/sizing.json` holds each device's type, W, L, fingers and finger width, and its drain current, gm/ID, VDS, VDSsat and headroom at the typical corner, with the capacitors, the branch currents and the bias node voltages.

### Prediction

The prediction stage evaluates every device at its current and terminal voltages at each corner. It first solves the fold, source and tail nodes from the bias diodes at that corner. The gain is the pair's gm times the output resistance, the NMOS cascode over the fold node in parallel with the PMOS cascode over its source and with the refresh load. The unity-gain frequency and phase margin come from two poles and two zeros. The poles are those of the output node and the fold node, with the overlap, fringe and junction capacitance of each device and 20 fF of wiring at the fold node and 30 fF at each output. The cascode's source loads the fold node with its own capacitance css, which is about three quarters of the gate's cgs. Each output also carries the gate of one pair device, since the loop bench closes a unity-gain loop, and that gate's capacitance to the fold node counts once more times the ratio of the pair's gm to the cascode's. The zeros lie in the right half plane. A signal on the pair's gates moves channel charge straight into its drains, through cdg, and a signal on the cascode's source moves charge into the output, through cds. Each of these currents opposes the device's transconductance, which gives the pair a zero at gm/cdg and the cascode one at (gm+gmb)/(-cds), about 2.6 and 1.4 GHz in `fc_ota`. At its unity-gain frequency of 130 MHz at tt they cost 2.9 and 5.3 degrees of phase margin, which the earlier prediction missed while it counted the cascode's cgs and a one-finger table's junctions on the fold node. The two errors partly cancelled, and that prediction read 3.2 to 4.3 degrees high at every corner. Noise at 1 MHz sums the thermal and flicker noise of the pair, the sinks and the sources referred to the input. The offset sigma follows the kit's own mismatch model, which gives every device instance a random threshold and current factor that shrink with the root of its gate area, and a random width and length of 3 nm whatever its size. The stage reads those coefficients from the kit, turns each into a drain current error with the device's gm/ID and with its current's sensitivity to length from the tables, and refers the pair's, the sinks' and the sources' errors on both sides to the input through the pair's gm. The length term dominates the 0.45 um pair, whose current moves by 1.4 percent for 3 nm at tt, twice what 1/L alone would give, which is why the pair is drawn as four instances a side. Each figure is computed with the CMFB held in each phase, and the worse of the two is kept, since the refresh capacitor loads the outputs only in phase 2.

The kit draws the length and width errors once for each instance, so the offset sigma depends on how the netlist splits a device, and the stage predicts it in three forms.

| Form | Length and width draws of each device | Netlist that carries it | Figure in `prediction.json` |
|---|---|---|---|
| instance | one for each schematic instance | the schematic | `vos_sigma_instance_mv` |
| unit | one for each drawn unit of the floor plan | the reduced extracted top cell | `vos_sigma_mv` |
| finger | one for each finger | the schematic split into one-finger instances, and Magic's netlist | `vos_sigma_finger_mv` |

The drawn units come from the core's floor plan, which the stage computes from the sizing without drawing it. The sizing aims its offset at the unit form, which is the one that sign-off judges on the drawn block.

These are the predictions of `make build` on 2026-12-27, after the sizing stage's rounds against the drawn refresh load, at the typical corner and at the worst corner of each figure.

| Design | Corner | DC gain (dB) | UGB (MHz) | Phase margin (deg) | Noise (nV/rtHz) | Slew (V/us) | Swing (Vpp) | Supply (mA) | Offset sigma, instance, unit and finger form (mV) |
|---|---|---|---|---|---|---|---|---|---|
| fc_ota | tt | 72.3 | 129 | 67.3 | 6.31 | 142 | 4.43 | 1.09 | 1.06, 1.04, 0.606 |
| fc_ota | worst | 71.4 | 108 | 65.2 | 7.95 | 140 | 3.12 | 1.09 | 1.18, 1.15, 0.616 |
| fc_ota_lp | tt | 71.8 | 121 | 68.1 | 9.25 | 131 | 4.43 | 0.498 | 1.22, 1.20, 0.882 |
| fc_ota_lp | worst | 70.8 | 101 | 66.0 | 11.6 | 129 | 3.14 | 0.498 | 1.32, 1.30, 0.895 |

With the earlier prediction of two poles and a phase aim of 3 degrees, the sizing of `fc_ota` took a pair current of 274 uA. The wider aim took it to 248 uA, which lowered the unity-gain frequency at tt from 137 to 129 MHz and the predicted gain there from 72.7 to 72.3 dB, and raised the least predicted phase margin from 63.9 to 65.2 degrees. The sense capacitors are 13.66 um square in `fc_ota` and 9.15 um in `fc_ota_lp`, each the larger of four refresh capacitors and half the gate capacitance of the `cmc`-driven sink, which counts its fringe once for each instance.

Every binding row of both designs is predicted to hold at all nine corners, but the sizing's gain aim of 72 dB is not. With the drawn refresh load of about 9.8 fF beyond the 10.3 fF refresh capacitor, no candidate of either design clears it. The load 1/(fclk C) of the refresh path and the cascodes' output resistance then lie close together, so longer cascodes buy little, and the current budget is spent. The stage therefore writes the candidate that misses the fewest aims by least and prints the miss, `fc_ota` at 71.2 dB in the search's coarser lookup and `fc_ota_lp` at 70.7 dB. Both refresh capacitors sit at the 10 fF floor, two units of the least side. Three other changes were tried and left out. A search that also offered the PMOS cascodes 1.0 um and the sources 2.5 um gained 0.5 dB for `fc_ota` and 0.2 dB for `fc_ota_lp` at 17 fF of drawn load. PMOS switches of 0.5 um cut the switches' own addition from 4.9 fF to 3.8 fF and gained about 0.3 dB, but left the start-up row of `fc_ota_lp` at 43.4 mV against 20 mV at fs_3v63_m40c in the sign-off run on the schematic. The cause was not traced, though the two halves of each transmission gate then inject unequal charge. Taking the candidate whose furthest miss is least, whatever the count of misses, gave `fc_ota_lp` 1.8 um cascodes, and its loop bench then read a phase margin of 53.0 degrees at ff_3v63_m40c on the schematic. `signoff/pending` holds the missed aim. The rows `gain_prediction` and `bandwidth_prediction` compare the prediction with the loop bench at sign-off.

### Operating-point check

`make operating-check` runs one ngspice operating point of `fc_ota` at each of the nine corners. The bench drives `ibias` with the reference current, holds both clock phases in phase 1, closes a unity-gain differential loop with the input common mode set apart, and holds `cmc` at the output common mode plus `vrep` minus vcm through a 1 TH inductor. It prints the output common mode, `cmc`, `vrep` and the supply current, and fails at a corner where a transistor of the signal path or the bias has less than 50 mV of VDS above VDSsat. The CMFB switches are left out, since they work in the linear region.

In its run on 2026-12-27 on the present sizing both designs passed at all nine corners. The output common mode stayed within 7 mV of 1.65 V. The least headroom was 102 mV in `fc_ota`, at the replica `xreplica` at ff_3v63_m40c, and 105 mV in `fc_ota_lp`, at the PMOS bias reference `xbias_vbp` at corners of -40 C, and the supply current was at most 1.100 mA and 0.501 mA.

## Benches

The netlist stage also renders the bench decks of each design from `templates/benches/` into `build/DESIGN/benches/`, and both sign-off configurations list them. Each deck instantiates the top cell, takes vdd and the load from sign-off and drives `ibias` with the specification's reference current. The AC and DC benches hold the clocks in one phase, run once in each phase and print their figures for both, so the worse phase gates. They hold `cmc` at the output common mode plus `vrep` minus vcm through a 1 TH inductor, which is a short at DC and open from 10 Hz up, and a resistor from each output to vcm stands in for the refresh load that a held phase hides, with the value the sizing stage used. The transient benches run the clocks at the specification's rate. The slew bench holds `cmc` only for the operating point, through a switch that opens in the first picosecond, and the start-up bench holds nothing at all.

| Bench | Circuit | Figures |
|---|---|---|
| loop | unity-gain differential feedback, Middlebrook's voltage and current injections in both feedback wires | dc_gain_db, ugb_mhz, pm_deg |
| cmloop | `fc_core` and `sc_cmfb` apart, Middlebrook's injections in the `cmc` wire between them | pm_deg |
| supply | unity-gain feedback, operating point | idd_ma, the vdd current including the reference current, and idd_pct, which every bench prints (see Biased start below) |
| swing | open loop, the differential output level held from -4 V to 4 V by a DC feedback path through 1 TH inductors, the incremental gain at 10 Hz at each level | vpp_diff, the span within 6 dB of the peak gain, from `python3 -m lerk_sizer.swing` |
| offset | unity-gain feedback, operating point, 30 mismatch samples at tt | abs_mv, vos_mv |
| noise | unity-gain feedback, input-referred noise at 1 MHz | vn_1mhz_nv |
| psrr | unity-gain feedback, the supply's AC gain to the output difference at 1 kHz, 30 mismatch samples | psrr_db |
| slew | unity-gain feedback, a 2 V differential step, clocks running; no slew where the output takes less than nine tenths of the step | sr_v_us, the lesser of the rising and falling slew over the middle half of each edge, and cmc_rail_margin_v, the least distance of `cmc` from either rail once the hold has opened |
| settle | a switched-capacitor integrator at the specification's clock rate, sampling capacitors of half the load and integrating capacitors of the load, each integrating capacitor reset for the operating point by a switch that opens with the hold, a full-scale step of 1 V differential in the first transfer | ts_ns, the time from the start of phase 2 until the output stays within a thousandth of the step |
| startup | clocks running from a discharged `cmc` for 400 periods | cm_error_mv, the output common mode against vcm over the last 20 periods |
| clocked_gain | unity-gain feedback through a 0.1 V source in each feedback wire, whose sign flips after 20 periods, clocks running for 20 periods more | clocked_gain_db, the change of the output difference over the change of the input difference between the last two periods of each half, with the refresh capacitors switching |
| predict | the loop deck, followed by `python3 -m lerk_sizer.compare_prediction` against `prediction.json` | gain_error_db, ugb_error_pct |

The rows `startup`, `cmc_in_rails` and `clocked_gain` are the project's own, in both sign-off configurations, and gate like rows of the specification. The first allows 20 mV between the output common mode and vcm at the end of the start-up, the second requires `cmc` to stay inside the rails in the slew bench, and the third holds the clocked gain to the dc_gain row's 70 dB at all nine corners. The held-phase benches carry the refresh load as the resistor that the sizing computed, so only the clocked gain bench sees what the drawn refresh plates add. It tightens the voltage tolerances for its microvolt input difference and leaves the current tolerance at 1 pA, since at 1 fA its transient on the extracted block stopped on a too small time step in its first picosecond.

In the sign-off run on the schematic netlists of `make signoff` on 2026-12-27, on the present sizing, every binding row but the start-up row of `fc_ota` held at all nine corners, the clocked gain row included. The loop bench's gain now carries the drawn refresh load, so the least DC gain lies below the clocked gain, whose schematic CMFB lacks the drawn wiring.

| Design | Least DC gain (dB) | Least UGB (MHz) | Least phase margin (deg) | Most supply current (mA) | Least swing (Vpp) | Offset sigma, 30 samples (mV) | Gain and UGB error at tt | Least clocked gain (dB) |
|---|---|---|---|---|---|---|---|---|
| fc_ota | 71.35 at fs_2v97_125c | 105.9 at ss_2v97_125c | 65.5 at ff_3v63_m40c | 1.100 at ff_3v63_m40c | 3.24 at ss_2v97_125c | 1.04 | 0.01 dB, 0.3 % | 72.76 at fs_2v97_125c |
| fc_ota_lp | 70.80 at fs_2v97_125c | 100.3 at ss_2v97_125c | 66.4 at ff_3v63_m40c | 0.501 at ff_3v63_m40c | 3.28 at ss_2v97_125c | 1.35 | 0.01 dB, 1.9 % | 72.28 at fs_2v97_125c |

The start-up row holds for `fc_ota_lp`, at most 16.1 mV at ff_3v63_125c, and misses for `fc_ota` at four corners, most at fs_3v63_m40c, where the output common mode ends 62.8 mV from vcm. The same decks run for 60 us, three times the bench's 400 periods, show what kind of miss it is. At fs_3v63_m40c, ff_3v63_m40c and fs_2v97_125c the output common mode stops moving after 14 us and holds one level to 1 uV, 62.8, 34.7 and 19.5 mV from vcm, so the CMFB has stopped correcting. At the other six corners it settles to between 4.2 and 19.95 mV. The sizing before the wider phase aim stuck the same way at ff_3v63_m40c alone, 34.4 mV from vcm, and was still settling at fs_3v63_m40c when the bench ended, at 23.0 mV. On an earlier sizing, with 2.5 um sinks and 341 fF sense capacitors, the row missed by 21.8 mV at ff_3v63_125c. The error is largest at 3.63 V, which points at the charge that the CMFB switches inject into the 10 fF refresh capacitors. What holds the stuck state was not traced, and `signoff/pending` records the attempts. Among the stretch rows, noise, PSRR, slew, settling and the common-mode loop's phase margin are met on the schematic at every corner, and the gain stays near 72 dB against 80 dB.

### Biased start

The bias has a second operating point. When `vbnc` sits near ground, the cascode that feeds the `vbp` diode is off, so `vbp` rises to vdd and the PMOS mirror that feeds the `vbnc` diode is off too. Only the reference current flows, `ibias` climbs far above the supply and `cmc` falls below ground. A supply ramp from 0 V with no initial condition ends in this state at every corner of the extracted block of `fc_ota` and at every corner run on its schematic. ngspice's operating point of its slew bench without a hint finds the biased state at all nine corners, which says nothing of power-up. `tests/test_biased_start.py` starts that bench without a hint at ss_2v97_m40c and fs_3v63_m40c, where earlier sizings settled in the dead state, so both cases are listed misses and no case of the present design shows the row catching a dead start. In that state the offset bench would print about 0 mV and the supply bench little more than the reference current, so both rows would pass on a dead block.

Every bench therefore starts its operating point from a `.nodeset`. The DC and AC benches take `cmc` and `vrep` at the replica's typical level from `templates/benches/biased.sp.j2`, and the cmloop bench names the two ends of its broken `cmc` wire instead. The slew, settle and clocked gain benches also set the outputs at vcm, since with `cmc` and `vrep` alone the clocked gain bench's transient failed at its first time step. The start-up bench sets the outputs and `vrep`, and leaves `cmc` out, since it starts discharged. The DC and AC benches leave the outputs out of the hint for their run time. With them in it, the cmloop bench, which runs on the extracted core, took 318 s at ff_3v63_m40c against 143 s without a hint and 181 s with `cmc` and `vrep` alone (`signoff sim` on 2026-12-26, three runs side by side). A hint of `vrep` alone is not enough, since the slew bench then still settled with the bias off at fs_3v63_m40c. The settle bench also resets its integrating capacitors for the operating point, as a modulator resets its integrator, through switches that open with the hold switch. An integrator has no feedback at DC, and without the reset the operating point of the extracted `fc_ota_lp` failed gmin and source stepping at tt, and ngspice's transient fallback left the bias off, with 10 uA forced into an `ibias` node at 14 V. With the reset the same run drew 99.95 % of the prediction and settled in 20.14 ns (`signoff sim signoff/fc_ota_lp.toml settle -D block_layout=build/fc_ota_lp/gds/fc_ota_lp.gds --corner tt` on 2026-12-26, on a drawing of that day). On the schematic the reset moved the settling time at tt from 20.012 ns to 20.010 ns. Every bench also prints its vdd current as idd_ma and as idd_pct, in percent of the supply current that the sizing predicts. The DC benches print both from the operating point they measure, the AC benches from one operating point in phase 1 before their sweeps, the slew and settle benches at the start of the transient, and the start-up bench at its end, once the discharged `cmc` has recovered.

The rows `biased_BENCH` are the project's own, in both sign-off configurations, one for every bench and one more for the offset bench's 30 mismatch samples, and gate like rows of the specification. Each requires idd_pct of at least 50 %. That limit lies far from both states. In the sign-off run of `make signoff` on 2026-12-27 on the schematic netlists, every bench drew between 97.95 and 103.02 % of the prediction at every corner and sample of both designs. The slew bench of `fc_ota` started without its nodeset at fs_3v63_m40c drew 4.02 % on the sizing before the present one, in the run of `tests/test_biased_start.py`, and the nodeset brought it back to 100.64 %. The same test shows that the supply bench's idd_pct equals 100 idd_ma over the prediction and falls on the right side of the limit half a percent either way.

### Second simulations

`tests/test_benches.py` runs the loop, noise, slew, settle and clocked gain benches on a behavioural transconductor with a known answer. The loop bench's gain and unity-gain frequency agree with an open-loop AC run of the same stage and with gm times the output resistance and gm over 2 pi C, the noise bench reads sqrt(4 k T R) from a 1 kohm input resistor, the slew bench reads 2 I/C for a stage limited to 100 uA a side, the settle bench reads the one-pole settling time of a linear stage in the integrator, counted from the charge shared at the switch instant, and the clocked gain bench reads gm ro. `tests/test_swing.py` runs the swing bench on a tanh stage, whose gain is 6 dB down at a known level. `tests/test_refresh.py` measures the refresh path with ideal switches around a plain 10 fF capacitor and reads 10 fF.

`make bench-check` holds the refresh load, the predicted phase margin and the three forms of the predicted offset sigma of each design to second simulations. It reads the reduced extracted top cell, so it runs after `make reduce`.

| Check | Second simulation | Fails where |
|---|---|---|
| refresh load | the `clocked_gain` bench at tt with the drawn `sc_cmfb` as `signoff extract` writes it, under the schematic core, which closes the unity-gain loop through a source in each feedback wire with the clocks running, flips the source's sign after 20 periods and reads the change of the output difference over the change of the input difference | the loop bench's gain in either held phase lies more than 1 dB from the clocked gain, or the clocked gain moved more than 0.1 dB between the last two periods and the two before |
| phase margin | the loop bench on the schematic at each of the nine corners | the prediction lies more than 1.5 degrees from the bench at any corner in either held phase |
| offset sigma, instance form | the offset bench at tt on the schematic over 30 mismatch samples with seeds 101 to 130, apart from sign-off's | their sigma lies more than 30 percent from the predicted instance form |
| offset sigma, finger form | the same samples on the schematic with every device split into one-finger instances | their sigma lies more than 30 percent from the predicted finger form |
| offset sigma, unit form | the same samples on the reduced extracted top cell | their sigma lies more than 30 percent from the predicted unit form |

`tests/test_loop_zeros.py` computes the fold node's pole and both zeros in closed form from the operating point that the loop bench of `fc_ota` prints at tt, from each device's gm, gmb, gds, css, cds, cdg, overlaps and junctions. They lie within 2.6 percent of the prediction's, and the phase margin at the bench's own unity-gain frequency comes out 67.01 degrees, 0.47 degrees from the bench's 67.47. Left without the two zeros, the same calculation gives 75.36 degrees and misses the bench by 7.9 degrees. `tests/test_offset_forms.py` runs 200 copies of one pair unit of 21 fingers of 5 um by 0.45 um, the unit of `fc_ota`'s pair before the wider phase aim, written once as one instance and once as 21 one-finger instances, in one mismatch run. The current's relative sigma was 1.647 and 0.931 percent against 1.634 and 0.865 percent from the prediction's formula, and the test holds each within 25 percent.

The clocked gain found what the held-phase benches had hidden. On the earlier sizing, with 2 um switches and a refresh load of 1/(fclk Cr), the loop bench printed 72.7 dB for `fc_ota` at the typical corner while the first run of the clocked gain bench gave 71.4 dB, since the switches added 6 fF to the 11 fF refresh capacitor. The refresh load now includes what the switches and the drawn wiring add, and the switches are 1 um wide.

These are the figures of `make bench-check` on 2026-12-27, on the present sizing.

| Figure | `fc_ota` | `fc_ota_lp` |
|---|---|---|
| loop bench against the clocked gain at tt | -0.28 dB | -0.33 dB |
| phase margin at tt, bench and prediction, phase 1 | 67.47 and 67.28 deg | 68.21 and 68.11 deg |
| phase margin at ff_3v63_m40c, bench and prediction, phase 1 | 65.50 and 65.19 deg | 66.38 and 66.03 deg |
| phase margin, largest difference of prediction from bench | -1.11 deg at ss_2v97_m40c | -1.12 deg at ss_2v97_m40c |
| offset sigma, instance form, bench and prediction | 1.219 and 1.063 mV, +14.7 % | 1.432 and 1.220 mV, +17.4 % |
| offset sigma, finger form, bench and prediction | 0.688 and 0.606 mV, +13.6 % | 0.984 and 0.882 mV, +11.5 % |
| offset sigma, unit form, bench and prediction | 1.125 and 1.040 mV, +8.2 % | 1.434 and 1.201 mV, +19.4 % |

The loop bench lies below the clocked gain since it carries the drawn addition at its worst corner. The prediction now lies between 1.1 degrees below and 0.3 degrees above the bench, where it read 3.2 to 4.3 degrees high before the two zeros, the source capacitance and the junctions of shared diffusions went in. It lies closest at the corners of 3.63 V and farthest at those of 2.97 V, most at the ss corners. The offset's three forms order as predicted on `fc_ota`, and each reads 8 to 15 percent above its prediction. On `fc_ota_lp` the unit form reads as high as the instance form over these 30 samples, although the prediction puts it 1.6 percent lower. A sigma from 30 samples spreads by about 13 percent, so these runs can't tell a few percent apart.

## Device tables

The sizing reads its gm/ID and intrinsic-gain figures from tables that the tool builds itself from the kit's models. There is one table for each device, corner and temperature, 30 in all, and each holds the small-signal quantities of one finger on a grid of L, VGS, VDS and VSB. The tables are rebuilt in CI and never committed.

```sh
make tables                                                    # build what is missing or stale
python3 -m lerk_sizer tables --device sg13_hv_pmos --corner ss # one device at one corner, all temperatures
```

`make tables` prints one line as each sweep finishes and leaves every table that is up to date alone. The command takes `--device`, `--corner` and `--temperature` to narrow the set, `--workers` to set the number of ngspice processes, which is at most and by default the number of cores the process may use, and `--folder`, which defaults to `build/tables/`.

### Grid

| Axis | Values |
|---|---|
| device | sg13_hv_nmos, sg13_hv_pmos |
| corner | tt, ss, ff, sf, fs, the sections `mos_tt` to `mos_fs` of `cornerMOShv.lib` |
| temperature | -40, 27 and 125 C |
| L | 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1, 1.3, 1.8, 2.5, 3.5, 5.5 and 10 um |
| finger width | 2 and 5 um at one finger, the widths in `FINGER_WIDTHS_UM` that the layout draws |
| VGS, VDS | 0 to 3.3 V in 50 mV steps |
| VSB | 0 to 1.5 V in 0.3 V steps |

For sg13_hv_pmos every voltage is a magnitude, so the same positive grid serves both devices. The steps differ from the architecture's suggestion of 25 mV in VGS, 100 mV in VDS and 0.5 V in VSB. The lengths are closest together below 1 um, where gds changes fastest with L, and the steps on the voltage axes are equal. The accuracy that this grid gives is measured below, and the whole grid builds within the CI budget.

### Quantities

The tables keep PSP 103's own names. It has no `id` or `vdsat`, and a deck that asks for either gets an empty vector from ngspice without an error. Before the first sweep of a build, the names below are compared with the model's `show` list, and a name that the model lacks stops the build.

| Quantity | Meaning | Unit |
|---|---|---|
| ids | drain current | A |
| gm, gds, gmb | gate, output and bulk transconductance | S |
| cgg, cgs, cgd, cdd, css | gate, drain and source capacitances, overlap included | F |
| cds, cdg | charge moved to the drain by the source and by the gate, -dQd/dVs and -dQd/dVg | F |
| cgsol, cgdol, lp_cgbov | gate-source, gate-drain and gate-bulk overlap | F |
| lp_cfr, lp_cfrd | outer fringe of the source and drain side | F |
| vth, vdss | threshold and saturation voltage | V |
| sid, sfl | thermal and flicker noise density of the drain current | A^2/Hz |

PSP reports the capacitances without the overlaps. The writer adds cgsol and cgdol into cgg, cgs, css, cgd, cdd and cdg as the circuit sees them. The outer fringe and the gate-bulk overlap come once for each instance whatever its finger count, 0.6 fF a side for the NMOS, so the writer leaves them out of those per-finger sums, and the prediction adds them once for each instance. A table of one finger that kept them would give the 73-finger cascode of `fc_ota` 43 fF too much on its drain.

The junction capacitance depends on the shape of the diffusions, which the kit's device subcircuit computes from the finger count, with the inner diffusions shared between fingers. So each table also holds one reverse-bias sweep of three off devices of given diffusion area and perimeter, from 0 to 4 V in 50 mV steps, which splits the junction capacitance of each side into parts per area, per perimeter and per width. The prediction computes each instance's diffusions as the kit's subcircuit does and sums the parts at the junction's reverse bias. On the 73-finger cascode and the two 44-finger sink instances of `fc_ota`, `tests/test_prediction.py` holds the junctions, overlaps and fringe to an ngspice operating point within 3 percent. They came out within 0.1 percent, where a table of one finger read both junctions 1.8 times too high.

### How a table is built

Each length of a table is one job, a nested DC sweep of VGS inside VDS over one instance for each finger width and VSB, and the junction sweep is one more job, run by batch ngspice with `PDK=ihp-sg13g2` and the raw file written in binary. Every job runs in its own folder under a copy of the kit's `.spiceinit` with `set num_threads=1` added, since ngspice 45 ignores `OMP_NUM_THREADS` and otherwise runs two threads.

A job fails the whole build when ngspice exits non-zero, prints an error, "no such vector", "no such parameter" or a zero-length warning, or leaves fewer points in the raw file than the grid asks for. ngspice exits with 0 after most of these, so its exit code alone is never trusted. The message names the deck and quotes ngspice's last lines. Jobs already started run to their end, and no table of that build is renamed into place.

### Store

A table is one float32 `.npz` file named `build/tables/DEVICE_CORNER_TEMPERATUREC.npz`, for example `sg13_hv_nmos_tt_27C.npz`, of about 44 MB. It is written as `.npz.partial` and renamed once every job of the build has passed, so an interrupted build never leaves a table that loads.

Each table carries a key, a hash of the kit's model files and `.spiceinit`, the ngspice version, the grid, the quantities and the table format. A table whose key differs from the current one, or which can't be read, is rebuilt by `make tables` and refused by the lookup with a message that names the file.

### Lookup

`lerk_sizer/lookup.py` reads a table and interpolates any quantity of one finger at (L, VGS, VDS, VSB). It runs `scipy.interpolate.RegularGridInterpolator` with cubic pieces over the four nodes around each point on every axis. The quantities that span many decades, ids, gm, gds, gmb, sid and sfl, are interpolated on a signed logarithm. A point outside the grid, an unknown quantity and a finger width that is not tabled are errors, never an extrapolation.

```python
from lerk_sizer import lookup

table = lookup.load("sg13_hv_nmos", "tt", 27)
gm = table.at("gm", 1.0, 1.1, 1.5, vsb=0.0, finger_width_um=5)  # S of one 5 um finger
view = table.gm_id_view(1.0, vds=1.5)
density = view.at("current_density", 12)                        # A/um at gm/ID 12 1/V
```

The gm/ID view holds these columns against gm/ID at one L, VDS, VSB and finger width. It keeps the branch from the peak of gm/ID upwards in VGS, through moderate and strong inversion.

| Column | Meaning | Unit |
|---|---|---|
| vgs | gate-source voltage | V |
| gm_id | gm/ID | 1/V |
| current_density | ID/W | A/um |
| gm_gds | intrinsic gain | none |
| transit_frequency | gm / (2 pi cgg) | Hz |
| cgg_per_width, cgs_per_width, cgd_per_width, cdd_per_width | capacitances over W | F/um |
| thermal_noise_factor | sid / (4 k T gm) | none |
| flicker_noise_area | sfl W L / gm^2 | V^2 um^2/Hz |

`docs/plots.md` shows the gm/ID view of both devices at tt and 27 C, and `make plots` regenerates its PNG files.

### Accuracy

`python3 -m scripts.table_accuracy` compares the lookup with ngspice operating points at random off-grid points of tt at 27 C, seed 7. Each device gets 200 points in saturation, 50 mV to 0.6 V above threshold with at least 0.2 V of VDS margin, and 100 points drawn over the whole grid. The figures below come from its run on 2026-12-25.

| Device | Region | Largest error of ids, gm, gds (%) | 90th percentile, worst of the three (%) |
|---|---|---|---|
| NMOS | saturation | 0.40, 0.26, 1.18 | 0.087 |
| PMOS | saturation | 0.10, 0.06, 0.33 | 0.126 |
| NMOS | whole grid | 0.95, 0.93, 1.60 | 0.256 |
| PMOS | whole grid | 2.5, 72.5, 1.3 | 0.346 |

The largest NMOS gds error in saturation lies at L 0.771 um and VDS 0.842 V, close to the edge of saturation, and the 72.5 percent of the PMOS lies at a point in deep subthreshold, with VGS 0.554 V and VSB 1.441 V, where gm is near zero. Both are rows of `signoff/pending`. The sizing reads the gm/ID view, which starts above the peak of gm/ID and so never reads that deep.

### Speed

`python3 -m scripts.benchmark_tables` times one nested sweep against a loop of `alter` and `op` over 200 of its points in one ngspice run, and then the whole grid on all cores and under `taskset -c 0,1`. The figures below come from its run on 2026-12-25, on a machine with 8 cores and no other load.

| Run | Device points | Cores | Time (s) | Points per second |
|---|---|---|---|---|
| One nested DC sweep at L 1 um | 53868 | 1 | 0.98 | 54700 |
| Loop of `alter` and `op` | 200 | 1 | 0.13 | 1570 |
| Whole grid, 420 sweeps | 22624560 | 8 | 53 | 427000 |
| Whole grid under `taskset -c 0,1` | 22624560 | 2 | 177 | 128000 |

The sweep and the loop agree to within 6e-8 relative in ids, gm and gds at the 200 points. The loop's time includes ngspice's start and the model load, which the sweep pays as well.

## Square-law path

The old hand flow sized devices from a square law fitted to a few DC points. The tool keeps that path as a first cut and as a yardstick, so that you can see how far it lands from the kit's models. `lerk_sizer/squarelaw.py` solves Id = 0.5 K (W/L) (VGS - Vth)^2 (1 + lambda VDS) in closed form from the drain currents at two gate voltages and two drain voltages. Lambda comes from the two drain voltages at the lower gate voltage, Vth from the square-root ratio of the currents at the lower drain voltage, and K from the lowest point. Equal gate or drain voltages, a current that does not rise with the gate, a current that is not a positive number and a missing point each stop the fit with a message naming the point.

```sh
make squarelaw-report    # fits, distances from ngspice and the tables, first cut of the pair
```

The report needs the device tables and the sizing of both designs, and `make` builds them first. It writes `docs/square-law.md`, which names the date and the ngspice version of the run that made it.

### The thesis's measurements

The solver is proved on the drain currents that "Design of a Folded-Cascode Operational Amplifier (thesis)" prints in its sections "NMOS threshold measurement results" and "PMOS threshold measurement results". `python3 -m scripts.extract_threshold_tables` copies both tables from the thesis's text in the shared references into `tests/fixtures/thesis_nmos_threshold.toml` and `tests/fixtures/thesis_pmos_threshold.toml`, whose headers name the section and the command. The PMOS columns are headed by gate voltages of 2.0 V and 1.8 V. The fit reads them as source-gate voltages of 1.3 V and 1.5 V from the 3.3 V supply, since only then does it land near the published threshold.

| Device | Figure | Fitted | Published |
|---|---|---|---|
| NMOS | Vth | 0.742 V | 0.742 V |
| NMOS | lambda | 0.01944 1/V | 0.01944 1/V |
| NMOS | K | 1.15e-4 A/V^2 | 1.15e-4 A/V^2 |
| PMOS | Vth | 0.617 V | 0.617 V |
| PMOS | lambda | 0.01575 1/V | 0.01564 1/V |
| PMOS | K | 2.83e-5 A/V^2 | 2.83e-5 A/V^2 |

The PMOS lambda misses, and it stays a row of `signoff/pending`. Three ways of taking lambda from the printed currents were tried. The closed form at the lower gate voltage gives 0.01575, the same form at the higher gate voltage gives 0.01659, and the first-order slope (I2 - I1) / (I1 (V2 - V1)) at the lower gate voltage gives 0.01551. The published figure follows from the closed form only if the current at 1.5 V is 13.5173 uA, where the thesis prints 13.518 uA.

### Distance from ngspice

The report fits the square law to four ngspice operating points of one 2 um finger, at the thesis's 1 um and at every length the sizing stage chose, at every corner and 27 C. It then compares the fit's Id, gm and gds with ngspice and with the device tables at gm/ID from 6 to 15 1/V and VDS from 0.5 V to 1.5 V, in saturation. In the run of 2026-12-25 the square law was off by a median of 5 to 190 percent in Id, 4 to 32 percent in gm and 9 to 88 percent in gds, depending on device and length, while the tables stayed within 0.3 percent of ngspice at the same points. The short NMOS of the CMFB switches and the long NMOS of the sinks fare worst. At 3.5 um the fit puts Vth at 0.630 V at tt, and at gm/ID of 15 1/V the tables bias the device only tens of millivolts above it, so the square law sees almost no overdrive and gives almost no current.

The first cut sizes the PMOS input pair of each design for the gm that puts the unity-gain bandwidth row's limit into the tt load, at the pair's drain current from the sizing stage. The sizing gives the pair more current than that gm needs, so both first cuts are narrow devices in strong inversion, near the gate voltages the fit was made at. In the run of 2026-12-27 the square-law pair came out 1.4 percent above its gm in ngspice for `fc_ota` and 3.6 percent below for `fc_ota_lp`, and the pair sized from the gm/ID tables 0.3 percent below and 0.1 percent above. The square law does well here only because the pair sits at the fit's own length and near its bias, and the tables above show how quickly that goes at other lengths and biases.

## The guard-ring check

`make ring-check` proves with klayout.db that the pair's gates sit inside a closed ring of n-tap diffusion and that this ring sits inside a closed ring of p-tap diffusion. Every stretch of each ring must lie within 1 um of a contact under Metal1. A gap, a missing ring, a bare stretch, a missing GDS or an unreadable one fails, and the message gives the place in the cell's own um. The checks that `signoff` makes (DRC, LVS, extraction and the LEF) are not repeated here.

## The wide-spacing check

The kit's rules M1.e and Mn.e widen the least space beside a wide line wherever two lines run side by side for more than 1 um, to 0.22 um beside a Metal1 line wider than 0.3 um and to 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um. M1.f and Mn.f ask 0.6 um beside a line wider than 10 um over more than 10 um. The kit's KLayout deck measures each of these rules from every line to the wide lines with shielding on, and run that way the check finds nothing between two lines that are both wide, however close they lie. The deck's rules M1.b and Mn.b still fail such a pair below the least space, so a space between that and the wider one passes unseen. `make spacing-check` measures the same rules with klayout.db with shielding off, on all four cells of every design, and prints each place in the cell's own um with the space it found. It reads the spaces, widths and runs from the kit's rule file `sg13g2_tech_default.json`, so it holds no figure of its own. A missing or unreadable GDS, a missing cell, a cell with no metal and a rule file without a usable value all fail. `tests/test_wide_space.py` holds it to lines 0.01 um inside and at the spaces of M1.e, M5.e and M5.f and the width and run of M5.e, with the wide line on either side of a narrow one, and `tests/test_cmfb_sides.py` runs it on every drawing of the CMFB it makes.

## The kit's LVS deck

`make kit-lvs` runs the kit's own KLayout LVS runner, `libs.tech/klayout/tech/lvs/run_lvs.py` under `$PDK_ROOT/ihp-sg13g2`, on each drawn cell of a design against the netlist that the netlist stage wrote for it. It compares `build/DESIGN/gds/CELL.gds` with `build/DESIGN/netlist/CELL.spice` for all four cells, or the `_lp` cells for `fc_ota_lp`. The copy for the deck of the core is preceded by the pair's netlist, and that of the top cell by the netlists of the pair, the core and the CMFB. Each cell runs in its own folder under a new temporary folder, whose path the step prints. The deck runs in its default flat mode, which uses one thread, and in strict port mode. A run still going after 600 s is stopped and fails.

The kit's reader takes transistors from M lines and MIM capacitors from C lines only, and reads the netlist's X lines of `sg13_hv_pmos`, `sg13_hv_nmos` and `cap_cmim` as calls of an empty subcircuit. The step therefore hands the deck a copy of the netlist in the run folder, in which those lines begin with M or C instead. The netlist under `build/` stays as written.

The runner exits with 0 whether the netlists match or not, so the step reads the verdict from the deck's own output. A cell passes only when the deck's log holds the line `INFO : Congratulations! Netlists match.` and the report `CELL.lvsdb` marks every circuit pair as a match. The line `ERROR : Netlists don't match` fails the cell, and the step prints the report's messages, such as the nets that found no partner. A missing GDS, netlist, kit or klayout, a non-zero exit, a time-out, a missing or unreadable log or report, and a log that holds neither line or both also fail it.

In the runs of `python3 -m lerk_sizer kit-lvs fc_ota` and `python3 -m lerk_sizer kit-lvs fc_ota_lp` on 2026-12-26 all four cells of both designs matched their netlists. The table gives the pairs' devices as the deck extracted them.

| Design | Cell | Extracted from the layout | Verdict |
|---|---|---|---|
| `fc_ota` | `fc_pair` | two `sg13_hv_pmos`, W 420 um, L 0.45 um | match |
| `fc_ota_lp` | `fc_pair_lp` | two `sg13_hv_pmos`, W 180 um, L 0.45 um | match |

The deck merges the four units on each side into one device and leaves out the four dummies, whose every terminal sits on tail. The pair's `vss` port reaches no device in either netlist, so the deck drops it on both sides and the comparison says nothing about it.

## Planted faults

A planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project. Its header says that it is a deliberate test bug and records what it printed when it was written. The same list runs on both designs.

| Fault | Patch | Must fail |
|---|---|---|
| missing guard ring | `missing_pair_guard_ring.patch` removes both rings in the pair's generator | `make ring-check`, which must print `no n-tap ring` |
| half-width input device | `half_width_input_device.patch` gives device A of the pair half the fingers of device B in the sizing stage, so the schematic and the layout follow | `spec:offset_systematic` on the offset bench, with the figures recorded in the patch's header |
| swapped tables | `swapped_tables.patch` makes the prediction stage read the PMOS table for the NMOS and back | `spec:bandwidth_prediction` on the predict bench, with the figures recorded in the patch's header |
| shorted cascode in LVS | `shorted_cascode_lvs.patch` draws Metal1 from drain to source of the first unit of the NMOS cascode `xncascode_p` in the core's generator | `lvs`, with what sign-off printed recorded in the patch's header |
| shorted cascode in the gain | `shorted_cascode_gain.patch`, the same short | `spec:dc_gain` on the extracted block, 45.26 dB at ff_3v63_125c in `fc_ota_lp`, as recorded in the patch's header. CI leaves the top cell undrawn, so the loop bench there runs on the schematic and can't see the short, and `signoff/pending` holds the fault open in both designs |

## Open items

`signoff/pending` holds a row for everything not met or not built yet. Rows whose key starts with a design's name are sign-off's own. Rows whose key starts with `lerk:` are the project's own, for the stretch rows that sign-off only notes, the views not built yet, the extracted block that CI does not sign off, a rule that sign-off's drc can't see, the misses of the project's own checks and of the reduction's second simulation, the kit's own KLayout LVS deck, the cases of the project's second design review, and the later releases. CI prints the list on every run. No release is cut while it holds a row.

`docs/review.md` follows each finding of the design review to the test or run that covers it.

## CI

`.ci/run` installs the Debian packages it uses, has make create the venv and install the Python packages into it, runs `make check` and prints `signoff/pending`. It passes with an empty HOME.

The times below come from `scripts/time_stages.sh` on all cores, run on 2026-12-27 under `env -i` with an empty HOME and only the system's folders on PATH, and from `scripts/time_stages.sh "taskset -c 2,3"`, run on 2026-12-26. Each run clones the repository into a new folder with an empty HOME and times every stage on its own. The install row of the all-core column creates `.venv/` and installs every package into it. The two-core column predates the venv, so its install row is pip's check alone. The tables row builds all 30 device tables from nothing. The build row includes the sizing and prediction of both designs and the layout of all four cells. The ring check, the label check, the spacing check, the kit's LVS step, the operating check and the bench check belong to the build's budget, since the architecture gives them none of their own. The bench check runs after the reduction, since it runs the offset samples of the unit form on the reduced netlist. The reduction row extracts and reduces both drawn top cells, and belongs to the second simulation's budget with the `make reduction-check` row. The sign-off row judges the rows on the schematic, with the top cell left undrawn, as CI does.

The all-core column is of the commit that widened the sizing's phase aim to 5 degrees, and its last stage, a whole `.ci/run` after the clone's `build/` folder was removed, passed. The commits after it changed the README, `signoff/pending` and `docs/review.md`, moved the CMFB's top-plate islands 0.03 um and added the spacing check, and none of that is timed here. The device tables, whose code that commit did not touch, took 55.5 s against 104.7 s in the run of the commit before on the same day, so the machine's own speed accounts for part of every difference between the two runs. The two-core column is of the commit that first brought in the reduction, whose bench check ran only at the typical corner and on the schematic. On two cores the whole run was stopped, and the row gives the sum of the stages instead.

| Stage | All 8 cores | Budget on 8 cores | `taskset -c 2,3` | Budget on 2 cores |
|---|---|---|---|---|
| package install | 13.6 s | 3 min | 2.5 s | 3 min |
| device tables | 55.5 s | 1.5 min | 303.5 s | 5 min |
| build of both designs | 56.1 s | 2 min | 157.2 s | 3 min |
| kit LVS of both designs | 6.1 s | within the build's | 32.1 s | within the build's |
| label check of both designs | 0.7 s | within the build's | 1.6 s | within the build's |
| operating check of both designs | 4.5 s | within the build's | 7.6 s | within the build's |
| reduction of both top cells | 19.2 s | within the second simulation's | 48.6 s | within the second simulation's |
| bench check of both designs | 96.7 s | within the build's | 37.7 s | within the build's |
| second simulation of both designs | 485.7 s | 2 min | 1210.3 s | 5 min |
| pytest | 172.7 s | 3 min | 155.6 s | 5 min |
| sign-off of both designs, with faults | 708.3 s | 13 min | 2433.6 s | 35 min |
| total `.ci/run` | 1615.5 s | 25 min | 4389.9 s, the sum of the stages | 56 min |

The second simulation overruns its budget on both machines. On all cores it took 504.9 s with the reduction against its 2 min, where the run before took 1313.5 s, since the present drawing of `fc_ota` reduces to 336 devices instead of 844 and Magic's netlist of it runs the slew bench in 7 to 10 minutes instead of 13 to 18. No corner or row is dropped to meet the budget, so `signoff/pending` holds the row `lerk:ci:second_simulation_budget`. On all cores the build and its checks took 164.1 s against their 2 min, of which the bench check took 96.7 s. Pytest took 172.7 s within its 3 min, sign-off 708.3 s within its 13 min, and the whole run 26.9 min against its 25 min. The sum of the two-core stages of 2026-12-26, 73.2 min, passed the 60 minutes that CI may take on two cores. `signoff/pending` holds the stages past their budgets as the row `lerk:ci:stage_budgets`. The whole block on its extracted netlist lies further still outside the budget, as the section Reduction of the extracted top cell says, so CI's sign-off leaves the top cell undrawn.
