Second design review
====================

The cases below came from reading the architecture and the specification. Each held for the design as planned. None of the parts they concern is built yet, so each case is a row of ``signoff/pending`` and carries the rule that its part must follow when it is built.

S1. The switched CMFB loads the outputs
---------------------------------------

Each clock period a refresh capacitor C takes a charge in proportion to the differential output and gives it back on the other phase, so it loads each output with about 1/(fclk C). An AC bench that holds one phase sees no DC path through C and misses this load, so ``dc_gain`` can pass while the clocked amplifier has far less gain.

The study in ``studies/cmfb_refresh_load`` shows the effect on one refresh branch built from kit switches and a 100 fF ``cap_cmim`` at 20 MHz. With the clocks running the output sees 485 kohm, against 501 kohm for 1/(fclk C). With the clocks frozen it sees about 1.5e14 ohm.

Rule for the sizing, the prediction and the low-frequency benches: put 1/(fclk C) of the refresh capacitors in parallel with each output, size the refresh capacitors so that the gain row still holds with it, and confirm the gain with one clocked transient.

Pending row: ``lerk:review:refresh_load``.

S2. No bench shows that the CMFB regulates
------------------------------------------

Every binding row comes from an operating-point or AC bench, in which a source sets ``cmc`` to the value that correct switching would leave. With vcm and vrep exchanged on the refresh capacitors, in schematic and layout alike, LVS and every binding row still pass. With the clocks running the loop would then hold the output common mode near vrep + vrep - vcm, about 0.15 V for vrep = 0.9 V and vcm = 1.65 V, and the amplifier would not work. The transient benches start from a preset ``cmc`` and measure differential figures, so they miss it too.

Rule for the CMFB benches: a gating clocked transient at all nine corners starts with ``cmc`` discharged and no hold source, runs to steady state and requires the output common mode to settle within a stated tolerance of vcm.

Pending row: ``lerk:review:cmfb_startup``.

S3. A new specification has no limits to sign off against
---------------------------------------------------------

Limits and corners come only from the locked limits files, which exist for ``fc_ota`` and ``fc_ota_lp``. A specification under a new name has nothing to sign off against. A specification that changes the load of a locked design would be sized for the new load while every bench still takes ``cload`` from the locked corners, so a block too slow for its real load could pass. Supply and temperature ranges are held in both files and nothing compares them.

Rule for the specification reader: it stops with an error for a design that has no locked limits file, because sign-off holds a design only to locked limits, and for a locked design it stops with an error that names the key when the specification's load, supply range or temperature range differs from the locked corners. A new chip's OTA therefore gets its own locked limits file before it is sized. This differs from the fix the case suggested, which was to generate the limits from the specification.

Pending row: ``lerk:review:spec_limits_match``.
