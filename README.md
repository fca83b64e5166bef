# temper-millivolt

temper-millivolt is the duty-cycled bias core of an IHP SG13G2 body-sensor chip. It runs from the always-on rail (1.1 to 1.32 V) on sg13_lv MOS only and is powered up by the system for each sample. Its main output is a resistorless floating voltage vf = vfp − vfn of 12.9 mV at the typical corner, which the temperature channel uses to build its PTAT current. Four gated outputs of 100 nA bias the rest of the sensor front end.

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

The figures below come from the whole `make check` run (the tcltest suite, then `signoff run` on `signoff/core.toml` and `signoff/fvs.toml`) on a clean clone of commit 8158194, on 2026-12-24, which took 22 minutes on 8 cores. Later commits changed only documents and the way `model/run.tcl` takes the model's final values, which was rerun with the tcltest suite and the model bench at tt and gave the same figures. tm_fvs is drawn, so every transistor row runs on its extracted netlist (capacitance only) with the other blocks as schematic, and the table calls that extracted. Rows tagged model compare the real-number model with those transistors. The verdicts were SIGNOFF PASS for the core and SIGNOFF PASS for tm_fvs (DRC clean, LVS matched, 42,658 µm²). The items of `signoff/pending` are the project's own aims and exclusions, which signoff does not judge.

| Row | Limit | Worst | Where | Range | Tag |
|---|---|---|---|---|---|
| drift (corrector on) | ≤ 1.0% | 0.318% | tt | 0.069 to 0.318% | extracted |
| mismatch_sigma | ≤ 5% of the mean | 3.62% | tt, 30 samples | mean 12.9 mV | extracted |
| wake | ≤ 50 µs | 46.0 µs | ff_hot, 0 C | 23.8 to 46.0 µs | extracted |
| supply | ≤ 1.0% | 0.933% | ff_hot | 0.66 to 0.93% | extracted |
| active_current | ≤ 3 µA | 2.28 µA | tt | | extracted |
| pd_current | ≤ 50 nA | 21.0 nA | ff_hot, 70 C | 2.1 to 21.0 nA | extracted |
| model | ≤ 2% of nominal | 0.0016% | ff_hot | 0.0007 to 0.0016% | model |
| function_tt | 10 to 20 mV | 12.94 mV | tt | | extracted |
| function | 7.5 to 25 mV | 8.40 mV | ff_hot | 8.40 to 17.90 mV | extracted |
| outputs_tt | ≤ 10% | 0.17% | tt | | extracted |
| outputs | ≤ 40% | 13.1% | ff_hot | 0.17 to 13.1% | extracted |
| outputs_off | ≤ 1 nA | 0.045 nA | ff_hot | | extracted |
| startup | ≤ 40% | 13.2% | ff_hot, 70 C | 0.9 to 13.2% | extracted |
| startup_ptat | 0.8 to 1.25 | 1.2475 | ff_hot, 70 C | 0.942 to 1.2475 | extracted |
| stability | ≤ −3 dB | −4.34 dB | ss_cold | −5.52 to −4.34 dB | extracted |
| logic | 0 failures | 0 | 0.8 and 1.2 MHz, slowest law | | model and RTL |
| flow_setup | ≥ 0 ns | 655.6 ns | slow | 655.6 to 656.1 ns | routed |
| flow_hold | ≥ 0 ns | 0.115 ns | fast | 0.115 to 0.347 ns | routed |
| flow_violations | 0 | 0 | | 126 cells | routed |
| wake_ptat (own) | 0.8 to 1.25 | 1.2475 | ff_hot, 70 C | 0.942 to 1.2475 | extracted |
| drift_samples (own) | ≤ 1.0% each | 0.644% | tt, sample 2 | 30 samples | extracted |
| corrector_excess (own) | ≤ 0.05 points | 0 | every corner | | extracted |
| outputs_mismatch (own) | ≤ 5% of the mean | 3.02% | tt, 30 samples | | extracted |
| model_wake (own) | ≤ 10% | 0.37% | tt | 0.16 to 0.37% | model |
| model_drift (own) | ≤ 1.0% | 0.318% | tt | 0.068 to 0.318% | model |
| model_supply (own) | ≤ 2% | 0.058% | ff_hot | 0.002 to 0.058% | model |
| model_params (own) | ≤ 0.1% | 0 | every corner | | model |
| lub_tie_distance (own, tm_fvs) | ≤ 20 µm | 5.49 µm | layout | | drawn |
| metal_spacing (own, tm_fvs) | 0 | 0 | layout | | drawn |
| drift_stretch (stretch) | ≤ 0.5% | 0.318% | tt | met | extracted |
| drift_mismatch (stretch) | ≤ 2% | 0.644% | tt, 30 samples | met | extracted |

With the corrector off the drift is 0.369% at tt, 0.121% at ss_cold and 0.363% at ff_hot (the drift bench's drift_off_pct), and the corrector adds nothing at any corner. The model predicts vf at 25 C as 12.940, 17.905 and 8.401 mV and its settling time as 28.3, 30.2 and 27.8 µs at tt, ss_cold and ff_hot, against the transistors' 28.4, 30.1 and 27.9 µs (vf and the outputs, at 0 and 70 C). It agrees so closely because it is composed of the same block runs that make up the core. The flow's violations count the router, the antenna check and the kit's KLayout deck, without its 15 density and coverage markers (listed in `signoff/pending`).

All four planted faults are caught: the pair of the IPTAT loop left at half its width fails the stability row (−2.49 dB at ss_cold), the low output device of tm_curv drawn at 1 µm instead of 10 µm fails model_drift (1.84% at ff_hot), the sequencer's count one bit short fails the logic row (398 failures), and the layout without its inner tie rows fails the LU.b row. The tightest margins are startup_ptat and wake_ptat at ff_hot and 70 C (0.2%), the supply row (7%) and the wake row, where icorr sets the figure (8%).

Longer records are make targets, run outside CI: `make mismatch` (300 and 100 samples, `doc/mismatch.md`: sigma over mean of vf 3.95%, of one output 3.39%, of IPTAT/IREF1 7.95%, and every one of 100 drift samples within 1%), `make crossings` (`doc/crossings.md`: every row met at ss with 1.32 V, ff with 1.1 V and both passives crossings) and `make plot` (`doc/plots`, the datasheet's curves). `doc/datasheet.md` is the user's guide to the core.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Setup

The project needs ngspice 45, Magic, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Tcl 8.6 with tcltest, GNU make, netpbm, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command. `make plot` also needs gnuplot (Debian package gnuplot-nox), which it installs when it is missing. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the core at the typical corner, with its floating voltage and its drift with and without the corrector:

    make all

Run the tests, as CI does (tcltest suite, the drawn tm_fvs, then `signoff run` whole on every configuration in `signoff/`, then the pending list):

    make check

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | One subcircuit a block: tm_bias, tm_fvs, tm_curv, tm_mirror, and tm_core, which only instantiates them |
| `bench/` | ngspice decks, one for each figure group of the specification, and `curv.sp` for the corrector alone |
| `meas/` | Tcl measurement code: raw-file reader, drift and settling figures, device tables |
| `tests/` | tcltest suite (`tests/all.tcl`), with generators of test inputs in `tests/cases/` |
| `layout/` | Magic Tcl of the drawn tm_fvs, its picture, and the project's own LU.b and wide-metal spacing check |
| `model/` | Real-number SystemVerilog model of tm_core, its parameter fit from block runs, its bench and the committed parameters of each corner (`model/params`, written by `make model-params`) |
| `rtl/` | The sequencer tm_seq, its testbench around the model, its reset test and the logic bench script |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and the script that runs tm_seq through the kit's stock flow |
| `signoff/` | The configurations `core.toml` and `fvs.toml`, the copies of the locked limits, the pending list |
| `doc/` | Datasheet, error budget, design review, failure notes, device tables, and the datasheet's curves in `doc/plots` (written by `make plot`) |

`make devices` writes `doc/devices.md`, the sizing tables of sg13_lv MOS at tt, ss and ff. `curv.sp` prints IPTAT/IREF1, the two crossover temperatures and the end currents of the corrector at the corner it runs (`signoff sim signoff/core.toml curv --corner tt`).

## Benches

Every deck instantiates tm_core, loads vfp and vfn with the gates of a subthreshold nMOS pair and each output with an nMOS diode, and drives the pins through 10 kΩ and 50 fF with real edges, in the sequencer's order (the enables rise with the pd release).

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
| model | error_pct, supply_error_pct, drift_pct, wake_error_pct, committed_change_pct | Command: block runs at the corner, the parameter fit, the model in Icarus, and the whole core's drift, rail and wake runs as the reference |
| logic | failures | Command, no corners: the reset test, and tm_seq at 0.8 and 1.2 MHz around the model with the slowest committed wake law |
| flow | setup_slack_ns, hold_slack_ns, violations | Command, no corners: tm_seq through the stock flow, timed after routing at the slow and fast Liberty corners with a 5% derate |
