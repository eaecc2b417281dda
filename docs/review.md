# Design review findings and their coverage

This table follows each finding of the design review of the architecture to the test or run in this repository that covers it. A finding whose stage is not built yet is marked open, with the stage that will cover it. The open ones are also rows of `signoff/pending` or of the open issues.

| ID | Finding | Status | Covered by |
|---|---|---|---|
| R1 | Table quantities named wrongly | Covered | The tables save PSP 103's own names (`ids`, `vdss`). Before the first sweep the build compares them with the model's `show` list, and `tests/test_tables.py::test_quantity_missing_from_show_list_fails_the_build` asks for `vdsat` as well and expects the build to stop before any sweep. `tests/test_tables.py::test_sweep_of_a_missing_quantity_fails` runs a sweep deck that saves `vdsat`, which ngspice leaves as an empty vector with exit code 0 and no message, and expects the job to fail. `tests/test_spice.py::test_missing_quantity_fails_despite_exit_code` does the same for a printed quantity. |
| R2 | Tabled capacitances lack overlap | Covered | The table writer adds cgsol and cgdol into cgg, cgs, css, cgd, cdd and cdg, less the outer fringe, which the prediction adds once for each instance with the gate-bulk overlap `lp_cgbov`. `tests/test_lookup.py::test_gate_capacitance_agrees_with_an_ac_run` compares the tabled cgg and cgd of both devices, with one instance's fringe and gate-bulk overlap, with a 1 MHz AC run at the same bias and checks that the intrinsic cgg alone would miss it. `tests/test_prediction.py::test_capacitances_of_many_fingers_against_an_operating_point` holds the overlaps, fringe and junctions of a 73-finger and a two-instance 88-finger NMOS to an ngspice operating point. |
| R3 | Views depend on sign-off output | Covered for the LEF | The LEF of all four cells is written from the drawn GDS before sign-off, and `[[rebuilt]]` in both sign-off configurations holds `lef/fc_pair.lef`, `lef/fc_core.lef`, `lef/sc_cmfb.lef`, `lef/fc_ota.lef` and their `_lp` twins to the ones CI builds. The symbol and the Verilog-A model are open views in `signoff/pending`. |
| R4 | Inner nets of benches unlabelled | Covered on the drawn top cell | The top cell labels `cmc` and `vrep` on their Metal2 lines. `make label-check` reads every bench template and fails if the drawn top cell of a design lacks a label on metal for an inner net that a template reaches as `xdut.NAME`. `tests/test_inner_labels.py` holds it to a top cell with the `cmc` or the `vrep` label removed and to a label moved off its metal, which must fail. The fault `shorted_cascode_gain` judges dc_gain only on the extracted block, which `make signoff-extracted` runs; CI leaves the top cell undrawn, so there the fault is a row of `signoff/pending`. |
| R5 | Swing read from a closed loop | Covered | The swing bench holds the output level in open loop through a DC feedback path of 1 TH inductors and reads the gain at 10 Hz at each level. `tests/test_swing.py::test_bench_on_a_known_gain_curve` runs it on a tanh stage whose gain falls 6 dB at a known level, and the other tests of that file hold the span's reading to hand calculations. |
| R6 | Inductor in transient benches | Covered on the schematic | The slew bench holds `cmc` through a switch that opens in the first picosecond, and the start-up bench holds nothing. The project's own row `cmc_in_rails` in both sign-off configurations reads the least distance of `cmc` from either rail in the slew bench after the switch has opened, at all nine corners, and must stay above 0 V. |
| R7 | AC benches see one clock phase | Covered | The loop, cmloop, noise and PSRR benches run once with each phase held and print their figures for both, and sign-off judges every printed value. `tests/test_benches.py::test_loop_probe_against_open_loop_and_hand` checks that the loop bench prints two sets. Case S1 below adds that holding either phase still misses the refresh load, which the benches carry as a resistor. |
| R8 | ngspice runs two threads | Covered | Every run folder that `lerk_sizer/spice.py` prepares gets the kit's `.spiceinit` with `set num_threads=1`, which `tests/test_spice.py::test_one_thread_in_the_run_folder` checks. `tests/test_tables.py::test_two_jobs_run_one_thread_each` runs two table sweeps at once and reads each ngspice's thread count from `/proc`, and `tests/test_tables.py::test_thread_count_sees_the_kit_default` shows that the same count sees two threads under the kit's own `.spiceinit`. |
| R9 | CI budget only fits 8 cores | Covered for this stage | The README gives the time of each CI stage on all cores and under `taskset -c 0,1`. It is measured again whenever a stage is added. |
| R10 | Tables at one width mispredict gain | Covered | The tables carry the finger widths of `FINGER_WIDTHS_UM` in `lerk_sizer/design.py`, the layout draws only those, and `tests/test_pair.py::test_devices_use_tabled_finger_widths` checks the drawn pair. `tests/test_lookup.py::test_gds_over_id_at_two_finger_widths` compares gds/ID predicted at 2 and 5 um fingers with ngspice runs of the same 20 um device in both drawings, and checks that the two widths differ by more than 5 percent. |
| R11 | Offset budget incomplete | Covered on the schematic | The prediction stage sums the pair, the folding sinks and the PMOS sources root-sum-square, each referred to the input through its gm, and the sizing aims at 1.6 mV; `tests/test_prediction.py` holds the sum to a hand calculation. `make bench-check` runs the offset bench over 30 mismatch samples at tt with seeds of its own and fails where their sigma lies more than 30 percent from the prediction. The pair's own share from `make pair-sweep` is checked against a hand calculation in `tests/test_spice.py`. |
| S1 | Frozen-phase AC benches miss the CMFB refresh load | Covered on the schematic | Sizing, prediction and the AC benches carry 1/(fclk C) at each output, where C is the refresh capacitor plus what its switches add, measured by `lerk_sizer/refresh.py` at every corner with the largest kept. `make bench-check` runs the `clocked_gain` bench, the clocks running and the drawn `sc_cmfb` in place of its schematic, at the typical corner and fails where its gain lies more than 1 dB from the loop bench's. `tests/test_refresh.py::test_ideal_switches_switch_the_capacitor_alone` holds the measurement to fclk C dV with ideal switches, and `tests/test_benches.py::test_clocked_gain_against_gm_ro` holds the clocked bench to gm ro. |
| S2 | No bench shows that the CMFB regulates | Covered on the schematic | The `startup` row of both sign-off configurations runs the clocks for 400 periods from a discharged `cmc` with nothing holding it, at all nine corners, and allows 20 mV between the output common mode and vcm. `fc_ota_lp` holds it, and `fc_ota` misses it at four corners, by 62.8 mV at fs_3v63_m40c at worst, where its output common mode stops moving with the clocks still running, which `signoff/pending` keeps as a row. |
| S3 | A new specification has nothing to sign off against | Covered for the limits | `python3 -m lerk_sizer limits DESIGN` writes the limits file of a new design from its specification, and the reader refuses a locked design whose specification differs from the lock. `tests/test_specification.py` takes `tests/cases/specs/fc_ota_4p.toml` through the generated limits, runs `signoff validate` on them, and refuses the same design without a limits file or with a stale one. No new specification has been taken through a whole sign-off run yet. |
| T1 | The extracted gain row uses the schematic's refresh load | Covered in the sizing, open after extraction | The sizing stage draws `sc_cmfb`, extracts it with `signoff extract` and measures its switched load at the nine corners, and sizes again while the drawing adds more than 5 % over the load sized for (`lerk_sizer/drawn_refresh.py`, `tests/test_drawn_refresh.py`). `make bench-check` runs the `clocked_gain` bench with the drawn `sc_cmfb` under the schematic core against the loop bench. The `clocked_gain` bench is a gating project row in both sign-off configurations at all nine corners with the dc_gain row's limit, and runs on the extracted top cell only in `make signoff-extracted`, outside CI. The refresh quad between the switch rows cut the drawing's addition from 15.2 fF to 7.3 fF at the typical corner. The README's section Sign-off after extraction gives the extracted clocked gain of the present sizing at the corners it was run. |
| T2 | Bench time on the RC-extracted block was never measured | Measured, over budget | The README's section Timing trial gives the start-up, slew, clocked gain and loop benches and one offset sample on the extracted core joined to the schematic CMFB, under `taskset -c 0,1`, and the extrapolation to a whole sign-off. It lies far beyond the CI budget, so CI judges the rows on the schematic and `make signoff-extracted` runs the extracted block outside CI, the row `lerk:ci:extracted_block` of `signoff/pending`. |
| T3 | The size, layout, extract and predict loop can cycle | Open | The prediction does not read drawn wiring yet, which the row `lerk:layout:fc_core_wiring` of `signoff/pending` records. |
| T4 | The sizing could read an extraction left by an earlier run | Done for the CMFB | The sizing stage's rounds against the drawn refresh load and `make bench-check` read an extraction of `sc_cmfb`. Each design now extracts into a folder of its own with a record of the SHA-256 of the GDS and netlist it came from, and a missing, garbled or differing record stops the reader. `tests/test_drawn_refresh.py` puts a stale record beside a new GDS and sees the read stop, and `tests/test_extraction_record.py` sees two designs with the same cell names read their own. The prediction does not read drawn wiring of the core yet, which stays with T3. |
| T5 | Offset and supply rows can pass on the dead operating point | Covered on the schematic | Every bench starts from the biased `.nodeset` and prints its vdd current in percent of the prediction, and the rows `biased_BENCH` of both sign-off configurations require at least 50 %. `tests/test_biased_start.py::test_dead_start_fails_the_row` starts the slew bench of `fc_ota` without its nodeset at ss_2v97_m40c and fs_3v63_m40c, where earlier sizings settled with the bias off, at 3.65 % and 4.02 %, and the row failed. ngspice's operating point of the present sizing is biased there without the nodeset, so both cases are listed misses under `lerk:check:dead_start_corner`, and no case of the present design shows the row catching a dead start. `tests/test_biased_start.py::test_percent_against_hand_and_both_edges_of_the_limit` holds the printed percent to 100 idd_ma over the prediction and puts it half a percent either side of the limit. The core has no start-up device, so after power-up the block stays with the bias off at every corner, which the row `lerk:circuit:bias_start_up` of `signoff/pending` keeps open. |
| U1 | The offset row judges a form that nobody predicts | Covered at tt | The prediction gives the offset sigma in all three forms from the sizing and the core's floor plan, and the sizing aims at the unit form, which the reduced netlist carries. `make bench-check` holds each form to 30 mismatch samples at tt on a netlist of that form, the schematic, the schematic split into one-finger instances and the reduced extracted top cell, within 30 percent. `tests/test_prediction.py` holds the three forms to a hand calculation, and `tests/test_offset_forms.py` holds the instance and finger forms of one pair unit to 200 mismatch copies of each. The systematic offset is a row of the reduction's second simulation. |
| U2 | The phase margin verdict sits inside the reduction's tolerance | Covered at the corners of the second simulation | `make reduction-check` holds Magic's figures of its runs to the specification's limits in the rows `lerk:unreduced:DESIGN:ROW@CORNER`, beside the rows that hold the reduced figures to Magic's. `tests/test_reduction_check.py` covers both kinds of row and the pending list. |
| U3 | Faults judged on a stale reduced netlist | Open | CI's sign-off still runs the faults on the schematic with the top cell undrawn, and no fault rebuilds through extraction and reduction yet. |
| U4 | The CI budget has no line for the unreduced runs | Measured, over budget | The README's CI table gives the reduction and the second simulation their own lines, on all cores and under `taskset -c 2,3`. The second simulation took 20.9 min on all cores on 2026-12-27 and 20.2 min on two on 2026-12-26, against its 2 and 5 min, which the row `lerk:ci:second_simulation_budget` of `signoff/pending` keeps open. |
| U5 | KLU chosen where its convergence was never shown | Covered | No bench and no run of the second simulation uses KLU. |
