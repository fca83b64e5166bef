# temper-millivolt

temper-millivolt is the duty-cycled bias core of an IHP SG13G2 body-sensor chip. It runs from the always-on rail (1.1 to 1.32 V) on sg13_lv MOS only and is powered up by the system for each sample. Its main output is a resistorless floating voltage vf = vfp − vfn of 14.3 mV at the typical corner, which the temperature channel uses to build its PTAT current. Four gated outputs of 100 nA bias the rest of the sensor front end.

The floating voltage is the circuit of Ueno et al. (Floating reference voltage circuit for PTAT current generation using subthreshold MOS characteristics, section 3.1): two unequal nMOS diodes MD1 and MD2 drive a pMOS pair M1-M2, whose drains feed the nMOS diodes M3 and M4. The sizes hold K3·K2·KD2 = K4·K1·KD1 exactly, so vf is the sum of the size-dependent threshold differences. Their temperature coefficients are chosen to cancel at all three process corners. A piecewise-linear corrector after section 4.2 of the same paper pulls the ends of the curve down by injecting current into MD2 below a low and above a high crossover temperature.

```
            vdd ────────────────────────────────────────────────────────────────
             │            ib_fvs            ib_curv              ib_mir
 pd ──► tm_bias ──────────────┐  ┌─────────────────┐  ┌──────────────────┐
 (nMOS self-cascode           ▼  │                 ▼  │                  ▼
  reference, start-up,      tm_fvs ◄── icorr ── tm_curv ◄─ corr_en     tm_mirror ◄─ en0..en3
  release boost, pd)        MD1 MD2, M1-M2,    pMOS IPTAT loop,          4 gated outputs
                            M3-M4              IREF1 < IREF2,                 │
                             │      │          2 comparators            iout0..iout3
                            vfn    vfp
```

## Results

Every figure below is from the schematic (transistors with kit junction areas and estimated wire loads), from the whole `signoff run signoff/core.toml` named under the table. The drift rows of the specification are for the extracted core. tm_fvs is not drawn yet, so they are met on the schematic only.

The run is `make check` (the whole `signoff run signoff/core.toml`) on a clean clone of commit bc336a7, on 2026-12-24. The last whole run, on a clean clone of commit 955ea52, gave the same figures. Its verdict was SIGNOFF OPEN: every row below that has a figure is met, and the open rows are on the pending list.

| Row | Limit | Worst | Where | Range over the runs |
|---|---|---|---|---|
| drift (corrector on) | ≤ 1.0% | 0.50% | ff_hot | 0.31 to 0.50% |
| mismatch_sigma | ≤ 5% of the mean | 4.46% (0.63 mV) | tt, 30 samples | mean 14.08 mV |
| wake | ≤ 50 µs | 24.5 µs | tt, 0 C | 9.0 to 24.5 µs |
| supply | ≤ 1.0% | 0.61% | ff_hot | 0.38 to 0.61% |
| active_current | ≤ 3 µA | 2.34 µA | tt | |
| pd_current | ≤ 50 nA | 17.6 nA | ff_hot, 70 C | 1.9 to 17.6 nA |
| function_tt | 10 to 20 mV | 14.32 mV | tt | |
| function | 7.5 to 25 mV | 10.49 mV | ff_hot | 10.49 to 18.47 mV |
| outputs_tt | ≤ 10% | 1.37% | tt | |
| outputs | ≤ 40% | 17.2% | ff_hot | 1.4 to 17.2% |
| outputs_off | ≤ 1 nA | 0.045 nA | ff_hot | |
| startup | ≤ 40% | 17.3% | ff_hot, 70 C | 2.4 to 17.3% |
| startup_ptat | 0.8 to 1.25 | 1.219 | ff_hot, 70 C | 0.976 to 1.219 |
| wake_ptat (the project's own) | 0.8 to 1.25 | 1.219 | ff_hot, 70 C | 0.976 to 1.219 |
| stability | ≤ −3 dB | −4.40 dB | ss_cold | −5.10 to −4.40 dB |
| drift_stretch (stretch) | ≤ 0.5% | 0.499% | ff_hot | met |
| drift_mismatch (stretch) | ≤ 2% | 2.20% | tt, sample 14 | 2 of 30 samples miss |
| model, logic, flow_setup, flow_hold, flow_violations | | not measured | | not built yet |

With the corrector off the drift is 0.41% at tt, 0.67% at ss_cold and 0.21% at ff_hot (the drift bench's drift_off_pct). The wake time is set by icorr at tt and 0 C. vf itself settles within 9 to 10 µs at every corner.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Setup

The project needs ngspice 45, Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the core at the typical corner, with its floating voltage and its drift with and without the corrector:

    make all

Run the tests, as CI does (tcltest suite, then `signoff run` whole on every configuration in `signoff/`, then the pending list):

    make check

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | One subcircuit a block: tm_bias, tm_fvs, tm_curv, tm_mirror, and tm_core, which only instantiates them |
| `bench/` | ngspice decks, one for each figure group of the specification, and `curv.sp` for the corrector alone |
| `meas/` | Tcl measurement code: raw-file reader, drift and settling figures, device tables |
| `tests/` | tcltest suite (`tests/all.tcl`), with generators of test inputs in `tests/cases/` |
| `signoff/` | The configuration `core.toml`, the copy of the locked limits, the pending list |
| `doc/` | Error budget, design review, failure notes, device tables |

`make devices` writes `doc/devices.md`, the sizing tables of sg13_lv MOS at tt, ss and ff. `curv.sp` prints IPTAT/IREF1, the two crossover temperatures and the end currents of the corrector at the corner it runs (`signoff sim signoff/core.toml curv --corner tt`).

## Benches

Every bench instantiates tm_core, loads vfp and vfn with the gates of a subthreshold nMOS pair and each output with an nMOS diode, and drives the pins through 10 kΩ and 50 fF with real edges, in the sequencer's order (the enables rise with the pd release).

| Bench | Figures | How |
|---|---|---|
| core | vfloat_mv, iout_error_pct, ioff_na | Transient: wake, two outputs on and two off, then swapped |
| drift | drift_pct, drift_off_pct, vfloat25_mv | DC sweep 0 to 70 C in 2.5 C steps from the running state, corrector on and off |
| mismatch | vfloat_mv | Operating point from the running state, 30 fixed-seed samples |
| wake | settle_us, iptat_ratio | Transient: pd release on a steady rail, finals from a second core started by a supply ramp |
| supply | vfloat_change_pct | DC sweep of the rail from 1.1 to 1.32 V |
| active, pd | idd_ua, idd_na | End of a transient, four outputs on, or after a sample with pd asserted |
| startup | iout_error_pct, iptat_ratio | Transient: 10 µs and 1 ms supply ramps |
| stability | loop_gain_peak_db | AC return ratio of the tm_bias loop and of the IPTAT loop |
