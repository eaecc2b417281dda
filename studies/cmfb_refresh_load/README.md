# Refresh load of the switched-capacitor CMFB

This study shows the load that one refresh capacitor of the switched-capacitor CMFB puts on an OTA output. In phase 1 the capacitor charges to vcm - vrep. In phase 2 it sits between the output and the control net cmc. Each cycle it moves a charge C (V(out) - V(cmc) - (vcm - vrep)), so on average the output sees a resistance of 1/(fclk C) for a differential step. An AC bench that holds one clock phase sees no DC path through the capacitor and misses this load, which makes it over-report the OTA's low-frequency gain.

## The deck

`refresh_load.sp` builds one refresh branch from kit devices and drives it from ideal sources.

| Element | Value | Role |
|---|---|---|
| `Xrefresh` | `cap_cmim`, W = L = 8.1 µm | Refresh capacitor between `plate_out` and `plate_cmc` |
| `pass_gate` | `sg13_hv_nmos` and `sg13_hv_pmos`, W = 1 µm, L = 0.45 µm | Transmission gate, four of them |
| `Vcm`, `Vrep` | 1.65 V, 1.2 V | Charge the capacitor in phase 1 |
| `Vout`, `Vsense` | 1.65 V or 1.75 V, 0 V sense | Drive `out` and measure its current |
| `Vcmc` | 1.2 V | Holds `cmc` |
| `Vphase1`, `Vphase2` and their complements | 20 MHz, 0 V to 3.3 V | Non-overlapping clocks, 0.5 ns edges, 2 ns gaps |

The clocks start in phase 2. The operating point therefore holds the switches in phase 2, which is the bench that holds one phase.

The deck runs three analyses in order. First, an AC analysis at 1 Hz at the frozen operating point gives the capacitance of a second `cap_cmim` of the same size (`Xprobe`, driven alone by `Vprobe`) and the small-signal resistance at `out`. Next, two transients of 30 clock periods average the current from `out` over periods 10 to 30, once with V(out) - V(cmc) = vcm - vrep and once with it 100 mV higher. The difference of the two averages gives `req_kohm`.

The models come from `.lib cornerMOShv.lib mos_tt` and `.lib cornerCAP.lib cap_typ`.

## Running the deck

Run the deck from the repository root. The commands copy the kit's `.spiceinit` into a scratch folder and add `set num_threads=1`, because ngspice ignores `OMP_NUM_THREADS`.

```sh
run=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
echo "set num_threads=1" >> "$run/.spiceinit"
deck="$PWD/studies/cmfb_refresh_load/refresh_load.sp"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b "$deck")
```

The run takes a few seconds on one thread.

## Results

These are the numbers that the command above printed with ngspice-45 on 2026-12-25.

| Printed name | Value | Meaning |
|---|---|---|
| `cap_ff` | 99.711 | Capacitance of `cap_cmim` from the AC probe, in fF |
| `balanced` | 3.082465e-10 A | Average current into `out` with no charge transfer |
| `stepped` | 2.065102e-07 A | Average current into `out` with the 100 mV step |
| `req_kohm` | 484.961 | Switching load, 0.1 V over the difference of the averages |
| `ideal_kohm` | 501.449 | 1/(fclk C) with the measured C |
| `frozen_ac_kohm` | 1.53778E+11 | Small-signal resistance at `out`, clocks frozen in phase 2, 1 Hz |

The measured capacitance equals what the `cmim_core` model gives for this size, 1.5 fF/µm² times the area plus 40 aF/µm times the perimeter.

## Reading the results

While the clocks run, `out` sees 485 kΩ. This is 3.3 % below the ideal 501 kΩ, so the branch switches about 3.4 fF more than the capacitor alone. The deck does not separate that excess, but the likely source is the diffusion and overlap capacitance of the switches on `plate_out`, which is refreshed along with the capacitor.

With the clocks frozen, the AC analysis sees about 1.5e14 Ω at `out`, which is the leakage of the off switches and the junctions. That is more than 3e8 times the switching load. A bench that holds one phase therefore reports the OTA's output resistance without the refresh load in parallel.

An operating point of the frozen bench can't give this load, because the currents through the off switches lie far below ngspice's default current tolerance of 1 pA. Use the AC figure `frozen_ac_kohm` when you need a number for the frozen-phase load.
