# Design review findings and their coverage

This table follows each finding of the design review of the architecture to the test or run in this repository that covers it. A finding whose stage is not built yet is marked open, with the stage that will cover it. The open ones are also rows of `signoff/pending` or of the open issues.

| ID | Finding | Status | Covered by |
|---|---|---|---|
| R1 | Table quantities named wrongly | Partly covered | `tests/test_spice.py::test_missing_quantity_fails_despite_exit_code` runs a deck that asks sg13_hv_nmos for `vdsat` and expects the runner to fail although ngspice exits with 0. The comparison of the saved names with the model's `show` list is open until the device tables are built. |
| R2 | Tabled capacitances lack overlap | Open | The device tables stage, with a test that compares one tabled gate capacitance with an AC run. |
| R3 | Views depend on sign-off output | Covered for the LEF | The pair's LEF is written from the drawn GDS before sign-off, and `[[rebuilt]]` in both sign-off configurations holds `lef/fc_pair.lef` and `lef/fc_pair_lp.lef` to the ones CI builds. The symbol and the Verilog-A model are open views in `signoff/pending`. |
| R4 | Inner nets of benches unlabelled | Open | The top cell `fc_ota` and its bench templates, with a test that every inner net named in a bench template carries a GDS label. Every port of `fc_pair` is labelled on metal, which `tests/test_pair.py::test_every_port_is_labelled_on_metal` checks. |
| R5 | Swing read from a closed loop | Open | The swing bench, with a hand check on a circuit of known gain curve. |
| R6 | Inductor in transient benches | Open | The transient benches, with a test that `cmc` stays inside the rails at all nine corners. |
| R7 | AC benches see one clock phase | Open | The loop and cmloop benches, which print their figures for both phases. The second review's case S1 in `doc/design_review.rst` adds that holding either phase still misses the refresh load. |
| R8 | ngspice runs two threads | Partly covered | Every run folder that `lerk_sizer/spice.py` prepares gets the kit's `.spiceinit` with `set num_threads=1`, which `tests/test_spice.py::test_one_thread_in_the_run_folder` checks. The test that starts two jobs at once and counts their threads comes with the table runner. |
| R9 | CI budget only fits 8 cores | Covered for this stage | The README gives the time of each CI stage on all cores and under `taskset -c 0,1`. It is measured again whenever a stage is added. |
| R10 | Tables at one width mispredict gain | Partly covered | The layout draws every device with a finger width from `FINGER_WIDTHS_UM` in `lerk_sizer/design.py`, and `tests/test_pair.py::test_devices_use_tabled_finger_widths` checks the drawn pair. Predictions at two finger widths against ngspice come with the tables. |
| R11 | Offset budget incomplete | Open | The sizing stage's offset budget over the pair, the folding sinks and the PMOS sources, compared with the 30-sample sigma of the offset bench. The pair's own share is computed by `make pair-sweep` and checked against a hand calculation in `tests/test_spice.py`. |
