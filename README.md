# temper-millivolt

temper-millivolt is the duty-cycled bias core of an IHP SG13G2 body-sensor chip. It runs from the always-on rail (1.1 to 1.32 V) on sg13_lv MOS only and is powered up by the system for each sample. Its main output is a resistorless floating voltage vf = vfp − vfn of 16.8 mV at the typical corner, which the temperature channel uses to build its PTAT current. Four gated outputs of 100 nA bias the rest of the sensor front end.

The floating voltage is the circuit of Ueno et al. (Floating reference voltage circuit for PTAT current generation using subthreshold MOS characteristics, section 3.1): two unequal nMOS diodes MD1 and MD2 drive a pMOS pair M1-M2, whose drains feed the nMOS diodes M3 and M4. The sizes hold K3·K2·KD2 = K4·K1·KD1 exactly, so vf is the sum of the size-dependent threshold differences. Their temperature coefficients are chosen to cancel at all five process corners. A piecewise-linear corrector after section 4.2 of the same paper can pull the ends of the curve down by injecting current into MD2 below a low and above a high crossover temperature; its gains are bounded, because its crossovers move by tens of kelvin between dies, so the curve is set by tm_fvs.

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

The figures below come from the whole `make check` run (the tcltest suite, then `signoff run` on `signoff/core.toml` and `signoff/fvs.toml`) by `.ci/run` on a clean clone of commit c32c0b2, on 2026-12-25, with an empty HOME, which took 29 minutes on 8 cores. Every row runs at the five corners tt, ss_cold, ff_hot, sf_cold and fs_hot unless its Where says otherwise. tm_fvs is drawn, so every transistor row runs on its extracted netlist (capacitance only) with the other blocks as schematic, and the table calls that extracted. Rows tagged model compare the real-number model with those transistors. The verdicts were SIGNOFF OPEN for the core (only model_wake failed, and it is listed in `signoff/pending`, so the core is not signed off; only SIGNOFF PASS is) and SIGNOFF PASS for tm_fvs (DRC clean, LVS matched, 29,915 µm²).

| Row | Limit | Worst | Where | Range | Tag |
|---|---|---|---|---|---|
| drift (corrector on) | ≤ 1.0% | 0.292% | ff_hot | 0.163 to 0.292% | extracted |
| mismatch_sigma | ≤ 5% of the mean | 3.48% | tt, 30 samples | | extracted |
| wake | ≤ 50 µs | 36.8 µs | sf_cold, 70 C | 26.4 to 36.8 µs | extracted |
| supply | ≤ 1.0% | 0.052% | ff_hot | 0.030 to 0.052% | extracted |
| active_current | ≤ 3 µA | 2.26 µA | tt | | extracted |
| pd_current | ≤ 50 nA | 11.5 nA | ff_hot, 70 C | 0.88 to 11.5 nA | extracted |
| model | ≤ 2% of nominal | 0.0023% | sf_cold | 0.0013 to 0.0023% | model |
| function_tt | 10 to 20 mV | 16.78 mV | tt | | extracted |
| function | 7.5 to 25 mV | 19.54 mV | ss_cold | 13.90 to 19.54 mV | extracted |
| outputs_tt | ≤ 10% | 0.17% | tt | | extracted |
| outputs | ≤ 40% | 13.1% | ff_hot | 0.17 to 13.1% | extracted |
| outputs_off | ≤ 1 nA | 0.045 nA | ff_hot | | extracted |
| startup | ≤ 40% | 13.2% | ff_hot, 70 C | 0.9 to 13.2% | extracted |
| startup_ptat | 0.8 to 1.25 | 1.2251 | ff_hot, 70 C | 0.900 to 1.2251 | extracted |
| stability | ≤ −3 dB | −4.39 dB | ss_cold | −5.47 to −4.39 dB | extracted |
| logic | 0 failures | 0 | 0.8 and 1.2 MHz, slowest law | | model and RTL |
| flow_setup | ≥ 0 ns | 655.6 ns | slow | | routed |
| flow_hold | ≥ 0 ns | 0.115 ns | fast | | routed |
| flow_violations | 0 | 0 | | | routed |
| wake_ptat (own) | 0.8 to 1.25 | 1.2251 | ff_hot, 70 C | 0.900 to 1.2251 | extracted |
| drift_samples (own) | ≤ 1.0% each | 0.659% | ff_hot, sample 5 | 30 samples at tt and at ff_hot | extracted |
| corrector_excess_samples (own) | ≤ 0.05 points each | 0.0199 | ff_hot, sample 4 | 30 samples at tt and at ff_hot | extracted |
| noise (own) | ≤ 0.1% of vf | 0.092% | ff_hot | 0.057 to 0.092% | extracted, .noise at the running point |
| corrector_excess (own) | ≤ 0.05 points | 0.0143 | ff_hot | 0 to 0.0143 | extracted |
| outputs_mismatch (own) | ≤ 5% of the mean | 2.92% | tt, 30 samples | | extracted |
| model_wake (own) | ≤ 10% | 11.7%, missed | fs_hot | 2.1 to 11.7%; sf_cold 10.8%, missed | model |
| model_drift (own) | ≤ 1.0% | 0.293% | ff_hot | 0.163 to 0.293% | model |
| model_supply (own) | ≤ 2% | 0.0026% | sf_cold | 0.0012 to 0.0026% | model |
| model_params (own) | ≤ 0.1% | 0 | every corner | | model |
| lub_tie_distance (own, tm_fvs) | ≤ 20 µm | 10.97 µm | layout | | drawn |
| metal_spacing (own, tm_fvs) | 0 | 0 | layout | | drawn |
| gate_density (own, tm_fvs) | ≥ 0.20 | 0.309 | layout | | drawn |
| vf_wire_mismatch (own, tm_fvs) | ≤ 0.10 | 0.0067 | layout | | extracted |
| drift_stretch (stretch) | ≤ 0.5% | 0.292% | ff_hot | met | extracted |
| drift_mismatch (stretch) | ≤ 2% | 0.376% | tt, sample 22 | met | extracted |

model_wake is missed at the two skewed corners at 0 C and is listed in `signoff/pending` (key `core:spec:model_wake`): there the transistors' vf rings back to 0.9 of its band after it first settles, and the model's single time constant includes that return. The model's rewrite as its equations, with a wake law from block runs, belongs to a later stage. With the corrector off the drift is 0.168, 0.202, 0.278, 0.165 and 0.179% at tt, ss_cold, ff_hot, sf_cold and fs_hot (Plot run of `make plot`), and the corrector adds at most 0.0143 points. The ngspice operating points of the wake and core benches start from the core in power-down, where the inner nodes of the off series strings float, and ngspice reaches some of them only through its transient fallback, which signoff notes.

All four planted faults are caught: the pair of the IPTAT loop left at half its width fails the stability row (−2.29 dB at ss_cold), the low output device of tm_curv drawn as a 5.75u/0.5u finger fails model_drift (2.07% at ff_hot), the sequencer's count one bit short fails the logic row (824 failures), and the layout without its inner tie rows fails the LU.b row (29.57 µm). The tightest margins are noise at ff_hot (8%), drift_samples at ff_hot (34%), the wake row (26%) and startup_ptat and wake_ptat at ff_hot and 70 C (2%).

Longer records are make targets, run outside CI: `make mismatch` (`doc/mismatch.md`: on 300 samples at tt the sigma over mean of vf is 3.00%, of one output 3.36% and of IPTAT/IREF1 8.30%; 100 drift samples at each of the five corners are all within 1%, the worst 0.796% at ff_hot), `make crossings` (`doc/crossings.md`: every row met at ss with 1.32 V, ff with 1.1 V and both passives crossings) and `make plot` (`doc/plots`, the datasheet's curves at five corners). `doc/datasheet.md` is the user's guide to the core, and `doc/error_budget.md` holds the drift, noise, mismatch and wake budgets.

Rows that are not met, goals that are missed and parts not built yet are listed in `signoff/pending`, which CI prints.

## Setup

The project needs ngspice 45, Magic, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Tcl 8.6 with tcltest, GNU make, netpbm, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command. `make plot` also needs gnuplot (Debian package gnuplot-nox), which it installs when it is missing.

`signoff` is a tool that the project needs: it is the project's sign-off, and the project does not build or change it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up. Run the core at the typical corner, with its floating voltage and its drift with and without the corrector (it draws tm_fvs first):

    make all

Run the tests, as CI does (tcltest suite, the drawn tm_fvs, then `signoff run` whole on every configuration in `signoff/`, then the pending list):

    make check

Both take the number of parallel simulations from `CORES`, which defaults to the number of processors (`make check CORES=4`). Each simulation runs one ngspice thread. The layout picture in `doc/` is written only by `make picture`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | One subcircuit a block: tm_bias, tm_fvs, tm_curv, tm_mirror, and tm_core, which only instantiates them |
| `bench/` | ngspice decks, one for each figure group of the specification, and `curv.sp` for the corrector alone |
| `meas/` | Tcl measurement code: raw-file reader, drift, settling and noise figures, device tables, and the scripts of `make mismatch`, `make crossings`, `make plot` and the node-by-node wake (`meas/wake_nodes.tcl`) |
| `tests/` | tcltest suite (`tests/all.tcl`), with generators of test inputs in `tests/cases/` |
| `layout/` | Magic Tcl of the drawn tm_fvs, its picture, and the project's own LU.b and wide-metal spacing check |
| `model/` | Real-number SystemVerilog model of tm_core, its parameter fit from block runs, its bench and the committed parameters of each corner (`model/params`, written by `make model-params`) |
| `rtl/` | The sequencer tm_seq, its testbench around the model, its reset test and the logic bench script |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and the script that runs tm_seq through the kit's stock flow |
| `signoff/` | The configurations `core.toml` and `fvs.toml`, the copies of the locked limits (`bias`, `curv` and `mirror` are for the blocks not drawn yet and no configuration includes them), the pending list |
| `doc/` | Datasheet, error budget, design review, failure notes, device tables, and the datasheet's curves in `doc/plots` (written by `make plot`) |

`make devices` writes `doc/devices.md`, the sizing tables of sg13_lv MOS at tt, ss, ff, sf and fs. `curv.sp` prints IPTAT/IREF1, the two crossover temperatures and the end currents of the corrector at the corner it runs (`signoff sim signoff/core.toml curv --corner tt`).

## Benches

Every deck instantiates tm_core, loads vfp and vfn with the gates of a subthreshold nMOS pair and each output with an nMOS diode, and drives the pins through 10 kΩ and 50 fF with real edges, in the sequencer's order (the enables rise with the pd release).

| Bench | Figures | How |
|---|---|---|
| core | vfloat_mv, iout_error_pct, ioff_na | Transient: wake, two outputs on and two off, then swapped |
| drift | drift_pct, drift_off_pct, corrector_excess_pct, vfloat25_mv | DC sweep 0 to 70 C in 2.5 C steps from the running state, one core with the corrector on and then off; a die that falls into the zero state is started from a rail ramp |
| mismatch | vfloat_mv | Operating point from the running state, 30 fixed-seed samples |
| noise | vf_noise_pct, vf_noise_uv | .noise of the whole core at its running point, v(vfp, vfn) from 0.1 Hz to 1 kHz, with the split by device in the run's log |
| wake | settle_us, iptat_ratio | Transient: pd release on a steady rail, finals from a second core started by a supply ramp |
| supply | vfloat_change_pct | DC sweep of the rail from 1.1 to 1.32 V |
| active, pd | idd_ua, idd_na | End of a transient, four outputs on, or after a sample with pd asserted |
| startup | iout_error_pct, iptat_ratio | Transient: 10 µs and 1 ms supply ramps |
| stability | loop_gain_peak_db | AC return ratio of the tm_bias loop and of the IPTAT loop |
| model | error_pct, supply_error_pct, drift_pct, wake_error_pct, committed_change_pct | Command: block runs at the corner, the parameter fit, the model in Icarus, and the whole core's drift, rail and wake runs as the reference |
| logic | failures | Command, no corners: the reset test, and tm_seq at 0.8 and 1.2 MHz around the model with the slowest committed wake law |
| flow | setup_slack_ns, hold_slack_ns, violations | Command, no corners: tm_seq through the stock flow, timed after routing at the slow and fast Liberty corners with a 5% derate |
