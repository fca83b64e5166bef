# temper-millivolt datasheet

temper-millivolt is the duty-cycled bias core of an IHP SG13G2 body-sensor chip. It gives the temperature channel a resistorless floating voltage vf = vfp − vfn of 12.9 mV at the typical corner, held within 1% of its 25 C value from 0 to 70 C without trimming, and four gated output currents of 100 nA for the rest of the sensor front end. It runs from the always-on rail on sg13_lv MOS only and is powered up by the system for each sample.

The core contains four blocks. tm_bias is a self-cascode beta-multiplier reference near 100 nA with its own start-up, a release boost and power-down. tm_fvs is the floating voltage source of Ueno et al. (Floating reference voltage circuit for PTAT current generation using subthreshold MOS characteristics, section 3.1). Its sizes hold K3·K2·KD2 = K4·K1·KD1 exactly, so vf is the sum of size-dependent threshold differences, whose temperature coefficients are made to cancel at all three process corners. tm_curv is a piecewise-linear corrector after section 4.2 of the same paper, which pulls the ends of the curve down by injecting current into MD2 below a low and above a high crossover temperature. tm_mirror holds the four gated pMOS outputs.

Every figure names the run that made it and is untrimmed. A figure tagged extracted comes from a core in which tm_fvs is simulated from its drawn layout (capacitance only) and tm_bias, tm_curv and tm_mirror are schematic with estimated wire loads. A figure tagged model comes from the real-number SystemVerilog model of the core (`model/tm_core.sv`), whose parameters are fitted to block runs at the same corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | Always-on rail, 1.1 to 1.32 V |
| vss | ground | Substrate and ground |
| pd | input | Power-down, active high. While pd is high every gate line is parked, both start-ups are off and every output is open. |
| corr_en | input | Enables the curvature corrector when high. It is a static pin. Low stops icorr and the corrector's branches. |
| en0, en1, en2, en3 | input | Output enables, active high. An output is open while its enable is low or pd is high. |
| vfp, vfn | output | Floating voltage vf = vfp − vfn, the gates of the nMOS diodes M3 and M4 of tm_fvs |
| iout0, iout1, iout2, iout3 | output | Gated 100 nA currents, sourced from vdd into the load by pMOS mirrors |

The pins are in the order of the subcircuit `tm_core`. The digital pins swing rail to rail. Every testbench drives them through 10 kΩ and 50 fF with real edges.

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.1 | 1.32 | V |
| Temperature | 0 | 70 | C |
| clk of the sequencer tm_seq | 0.8 | 1.2 | MHz |

The figures below were simulated at three corners, which are the specification's:

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | typical |
| ss_cold | ss | 1.1 V | 0 C | wcs |
| ff_hot | ff | 1.32 V | 70 C | bcs |

The four crossings that these corners leave out (ss at 1.32 V, ff at 1.1 V, and both with the passives swapped) were run once with each block's shortest bench, and every row was met there (Crossing runs).

## Electrical characteristics

Min and Max are over the three corners and Typ is the tt value. The runs are these:

| Run | What was run |
|---|---|
| Sign-off | The last whole sign-off run, `make check` on a clean clone of commit 8158194 (`signoff run` on `signoff/core.toml` and `signoff/fvs.toml`, both SIGNOFF PASS), whose table is in the README (Results) |
| Plot | `make plot`, which runs `signoff sim signoff/core.toml drift --corner CORNER --samples 0` and the same for the supply bench at each corner, and `signoff sim signoff/core.toml wake --corner tt --samples 0 --at temp=0` |
| Mismatch | `make mismatch`, with 300 mismatch samples of the operating point and 100 of the drift sweep at tt (Mismatch runs) |

Every row of the first table is tagged extracted.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Floating voltage vf | after wake-up, each corner | 8.40 (ff_hot) | 12.94 | 17.90 (ss_cold) | mV | Sign-off, core bench |
| Drift of vf, corrector on | worst change from the 25 C value over 0 to 70 C | 0.069 (ff_hot) | 0.318 | 0.318 (tt) | % | Sign-off and Plot, drift bench |
| Drift of vf, corrector off | as above, same die | 0.121 (ss_cold) | 0.369 | 0.369 (tt) | % | Sign-off and Plot, drift bench |
| Drift added by the corrector | on less off, same die, floored at zero | 0 | 0 | 0 | points | Sign-off, drift bench |
| Drift of vf on mismatch samples | tt, corrector on, 30 samples | | | 0.644 | % | Sign-off, drift bench |
| Drift of vf on mismatch samples | tt, corrector on, 100 samples (median 0.416%) | | | 0.746 | % | Mismatch |
| Mismatch sigma of vf | tt, 25 C, 30 samples, over the mean | | 3.62 | | % | Sign-off, mismatch bench |
| Mismatch sigma of vf | tt, 25 C, 300 samples (0.51 mV at a mean of 12.95 mV) | | 3.95 | | % | Mismatch |
| Change of vf across the rail | 1.1 to 1.32 V, over the value at 1.2 V | 0.664 (ss_cold) | 0.807 | 0.933 (ff_hot) | % | Plot, supply bench (Sign-off gives 0.66 to 0.93%) |
| Wake-up time | pd released, vf within 1% and the outputs within 2% of final, icorr within 2% or 0.1 nA, at 0 and 70 C | 23.8 | 23.8 (0 C) | 46.0 (ff_hot, 0 C) | µs | Sign-off, wake bench, with Typ from Plot |
| Active supply current | tt, 1.2 V, 25 C, four outputs on | | 2.28 | | µA | Sign-off, active bench (tt only) |
| Power-down current | 70 C | 2.1 | | 21.0 (ff_hot) | nA | Sign-off, pd bench |
| Output current error | worst enabled output against 100 nA | 0.17 (tt) | 0.17 | 13.1 (ff_hot) | % | Sign-off, core bench |
| Mismatch sigma of one output | tt, 25 C, 30 samples, over the mean | | 3.02 | | % | Sign-off, mismatch bench |
| Mismatch sigma of one output | tt, 25 C, 300 samples (3.40 nA at a mean of 100.4 nA) | | 3.39 | | % | Mismatch |
| Disabled output current | worst disabled output | | | 0.045 (ff_hot) | nA | Sign-off, core bench (worst case only) |
| Output current after a supply ramp | 10 µs and 1 ms ramps, 0 and 70 C, error against 100 nA | 0.9 | | 13.2 (ff_hot, 70 C) | % | Sign-off, startup bench |
| IPTAT/IREF1 after start-up | supply ramps, and pd release on a steady rail, 0 and 70 C | 0.942 | | 1.2475 (ff_hot, 70 C) | | Sign-off, startup and wake benches |
| Peak loop gain of the self-biased loops | tm_bias and the IPTAT loop, worst of the two | −5.52 | | −4.34 (ss_cold) | dB | Sign-off, stability bench |

The model and the sequencer have these figures in the same sign-off run (model bench and logic and flow benches):

| Parameter | Conditions | Min | Typ | Max | Unit | Tag |
|---|---|---|---|---|---|---|
| Model vf against the transistors | worst difference over 0 to 70 C, corrector on, over vf at 25 C | 0.0007 (tt) | 0.0007 | 0.0016 (ff_hot) | % | model |
| Model vf against the transistors across the rail | 1.1 to 1.32 V at the corner's temperature | 0.002 (ss_cold) | 0.003 | 0.058 (ff_hot) | % | model |
| Model vf at 25 C | | 8.401 (ff_hot) | 12.940 | 17.905 (ss_cold) | mV | model |
| Model drift of vf | 0 to 70 C, corrector on | 0.068 (ff_hot) | 0.318 | 0.318 (tt) | % | model |
| Model settling time | vf within 1% and the outputs within 2%, worst of 0 and 70 C | 27.8 (ff_hot) | 28.3 | 30.2 (ss_cold) | µs | model |
| Model settling time against the transistors' | as above | 0.16 (ff_hot) | 0.37 | 0.37 (tt) | % | model |
| tm_seq pd release to ready | 64 clk cycles | 53.3 (1.2 MHz) | | 80.0 (0.8 MHz) | µs | RTL |
| tm_seq setup slack | routed, slow and fast Liberty, 5% derate, 1.2 MHz | 655.6 | | 656.1 | ns | routed |
| tm_seq hold slack | as above | 0.115 (fast) | | 0.347 (slow) | ns | routed |

Where a row has only Max, the sign-off records only the worst case. The temperature of the typical wake-up figure is 0 C, the colder of the two that the wake row uses.

## Typical curves

Every curve is tagged extracted (tm_fvs extracted, tm_bias, tm_curv and tm_mirror schematic) and comes from the Plot run. `make plot` draws them again from fresh runs, and its data files beside each picture name the bench, corner, temperature and command of their run.

### Floating voltage against temperature

The drift bench sweeps one core from 0 to 70 C in 2.5 C steps, first with corr_en high and then with it low. Both sweeps keep the same die, so the two curves differ by the corrector alone.

![Change of vf from its 25 C value at every corner](plots/drift.png)

| Corner | vf at 0 C, on / off | vf at 25 C, on / off | vf at 70 C, on / off | Drift on / off |
|---|---|---|---|---|
| tt (1.2 V) | 12.977 / 12.988 mV | 12.940 / 12.941 mV | 12.981 / 12.986 mV | 0.318 / 0.369% |
| ss_cold (1.1 V) | 17.901 / 17.904 mV | 17.905 / 17.905 mV | 17.925 / 17.926 mV | 0.112 / 0.121% |
| ff_hot (1.32 V) | 8.404 / 8.431 mV | 8.400 / 8.400 mV | 8.400 / 8.428 mV | 0.069 / 0.363% |

![vf against temperature at tt](plots/drift_tt.png)

![vf against temperature at ss_cold](plots/drift_ss_cold.png)

![vf against temperature at ff_hot](plots/drift_ff_hot.png)

The corrector helps most at ff_hot, where it brings the drift from 0.363% down to 0.069%, because both of its crossovers fall well inside the range there (18.9 and 42.8 C, curv bench). At tt and ss_cold it removes less than 0.06 points.

### Floating voltage against the rail

The supply bench sweeps vdd from 1.1 to 1.32 V in 10 mV steps, each corner at its own temperature, with the corrector on. vf falls as the rail rises at every corner.

![Change of vf from its value at 1.2 V against the rail](plots/supply.png)

### Wake-up

The wake bench holds the rail steady and releases pd at 100 µs together with the enables, as the sequencer does. Its final values come from a second core in the same deck that was started by a supply ramp. At tt, 1.2 V and 0 C, vf is within 1% of its final 12.977 mV after 22.8 µs, and iout0 within 2% of its final 96.07 nA after 23.8 µs.

![Wake-up of vf and iout0 at tt and 0 C](plots/wake_tt.png)

Note that vf is not valid before the wake-up time has passed. In that run vf reads 4.35 mV in power-down, and after the release it swings up to 150 mV, 14 µs after the release, before it settles. Your next stage must tolerate that swing, and must not sample vf before ready.

## Loading vf and the outputs

vfp and vfn are the gates of the nMOS diodes M3 and M4, each fed by one drain of the pMOS pair M1-M2. They sit near 0.25 V above vss at tt (the running-state guesses of the testbenches, taken from a wake transient). Load them with gates only, as the testbenches do with the input pair of the next stage (two sg13_lv nMOS, w 4 µm, l 2 µm, two fingers each), and keep the two nets equal in length and load. Any DC current drawn from or pushed into vfp or vfn changes the current of its diode and moves vf, so keep resistive paths, probe pads and leaky structures off both nets. A load other than the testbenches' has not been simulated.

Each output iout0 to iout3 sources its current into a load returned to vss. The testbenches load each output with an nMOS diode (w 2 µm, l 2 µm) and 20 fF of wiring. The output compliance has not been characterised beyond that load.

## Sequencing

Tie corr_en high for normal use. The core is meant to sit in power-down between samples with pd high and every enable low. A sample is taken in this order:

1. Release pd and raise the enables of the outputs that you need at the same time. The outputs are gated by pd inside the core, so the enables can rise with the release.
2. Wait at least 50 µs before you use vf or an output.
3. At the end of the sample, drop the enables, then assert pd.

The sequencer tm_seq does this from the always-on clock. On a rising sample it releases pd and raises the requested enables, counts clk cycles that last at least 50 µs at the fastest clk of 1.2 MHz, and then raises ready. At the slowest clk of 0.8 MHz the same count lasts 1.5 times as long. When sample falls it drops ready and the enables, then asserts pd.

| tm_seq pin | Direction | Function |
|---|---|---|
| clk | input | Always-on clock, 0.8 to 1.2 MHz |
| rst_n | input | Reset, active low |
| sample | input | High for the duration of a sample |
| en_req[3:0] | input | Outputs wanted during the sample |
| pd | output | To pd of the core |
| en[3:0] | output | To en0 to en3 of the core |
| ready | output | High once vf and the outputs have settled |

tm_seq passes sample through a two-flop synchroniser and releases pd two to three clk cycles after sample rises. It raises ready 64 cycles after the pd release, which is 53.3 µs at 1.2 MHz against the 51.7 µs of 50 µs plus the synchroniser's two cycles, and 80 µs at 0.8 MHz. The requested enables are taken once, at the pd release, so a change of en_req during a sample applies from the next sample. When sample falls, ready and the enables drop on one clk edge and pd rises on the next. A sample that ends before ready only drops the enables and asserts pd. In reset pd is high and the enables and ready are low. rst_n is asserted at once and released through its own two-flop synchroniser.

The testbench (`rtl/tm_seq_tb.sv`) runs tm_seq at 0.8 and 1.2 MHz around the model with the wake law of the corner that settles latest (ss_cold at 0 and 70 C in the sign-off run). It checks that ready never rises before vf is within 1% and every enabled output within 2% of its final value, that ready follows the pd release by at least 51.7 µs, and that the enables and ready drop before pd rises, with short samples, samples raised again at once and sample edges near the clk edge. It and the reset test, which fails on any unknown or floating output, gave no failure in the sign-off run.

tm_seq was routed by the kit's stock OpenROAD flow (`make flow`) into 126 cells with no router, antenna or DRC violation. The KLayout deck's 15 density and coverage markers are left out of that count, because those rules judge a whole chip after fill.

## Model parameters

The model (`model/tm_core.sv`) has the pins of tm_core plus the supply and the temperature as real inputs, and gives the currents in A. Its static law is

vf(T, vdd) = vf0(T) + S(T)·ln(Ibias(T, vdd)/Ibias(T)) − η(T)·VT·ln(1 + icorr(T)/I_MD2(T)) + s_vdd·(vdd − vdd_ref)

where vf0, S, η and I_MD2 come from tm_fvs alone (extracted) fed at the bias current of tm_bias alone, at 0.9 and 1.1 times it, and with two injections into MD2, Ibias(T, vdd) = Ibias(T)·(1 + b·(vdd − vdd_ref)) from tm_bias alone, and icorr(T) from tm_curv alone. After the pd release each output holds its power-down value for a dead time and then approaches its final value with one time constant, fitted to the whole core's wake at 0 and 70 C and interpolated between them. The parameter files are `model/params/CORNER.txt`, written by `make model-params` from the model bench. The model bench runs them at every sign-off against the fresh fit (row model_params).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd_ref (V) | 1.2 | 1.1 | 1.32 |
| s_vdd (mV/V) | −0.524 | −0.596 | −0.444 |
| b, bias current against supply (1/V) | 0.0256 | 0.0299 | 0.0562 |
| Ibias at 0 / 25 / 70 C (nA) | 95.9 / 100.0 / 105.3 | 90.5 / 94.7 / 99.1 | 100.8 / 104.9 / 112.8 |
| vf0 at 0 / 25 / 70 C (mV) | 12.989 / 12.941 / 12.986 | 17.905 / 17.905 / 17.926 | 8.431 / 8.401 / 8.429 |
| S at 0 / 25 / 70 C (mV) | 1.91 / 1.90 / 1.85 | 1.87 / 1.86 / 1.77 | 1.77 / 1.81 / 1.91 |
| η at 0 / 25 / 70 C | 1.41 / 1.42 / 1.47 | 1.41 / 1.42 / 1.46 | 1.40 / 1.42 / 1.48 |
| I_MD2 at 0 / 25 / 70 C (nA) | 212 / 221 / 238 | 200 / 210 / 220 | 222 / 233 / 267 |
| icorr at 0 / 70 C (nA) | 0.074 / 0.026 | 0.023 / 0.008 | 0.185 / 0.173 |
| vf dead time / time constant at 0 C (µs) | 9.3 / 3.2 | 15.3 / 1.8 | 2.8 / 5.2 |
| vf dead time / time constant at 70 C (µs) | 8.4 / 4.6 | 10.3 / 4.4 | 7.4 / 4.5 |
| Output dead time / time constant at 0 C (µs) | 3.0 / 5.3 | 4.6 / 5.4 | 1.8 / 5.3 |
| Output dead time / time constant at 70 C (µs) | 5.8 / 5.5 | 7.6 / 5.8 | 4.6 / 5.2 |

The four outputs have the same law to within 0.1%. Note that the model's vf rises with one time constant, so it does not show the swing of the transistors' vf after the release (up to 150 mV at tt and 0 C), and that icorr is not a pin of the model, so its slower settling at ff_hot and 0 C (46 µs in the wake row) shows only through vf. The supply law was compared with the whole core at each corner's temperature only.

## Layout

tm_fvs is drawn in Magic from the kit's device generators. Each ratioed set is placed symmetric about the centre line of its block, with a dummy at each end of every row and tie strips between the rows. It occupies 42,658 µm², passes the kit's DRC with no error and matches its schematic in LVS (Sign-off, tm_fvs configuration). The project's own checks of LU.b and of the wide-metal spacing pass with a worst tie distance of 5.49 µm and no spacing error. tm_bias, tm_curv and tm_mirror are not drawn yet.

![Layout of tm_fvs](tm_fvs_layout.png)

## Not met or not verified

These items are open in this version (the project's pending list):

- The mismatch sigma of vf is 3.95% of the mean on 300 samples, above the aim of 3.75% (the specification's row of 5% is met on 30 samples at 3.62%).
- The crossovers of the corrector do not stay within 5 K over the corners. The low one is at 26.7, 21.1 and 18.9 C and the high one at 55.4, 60.1 and 42.8 C at tt, ss_cold and ff_hot (curv bench).
- The output cascode xcf of tm_bias has 52 mV above its saturation voltage at ss_cold, 1.1 V and 0 C, against the 0.1 V of margin that the design review asks for.
- The flow's violation count leaves out the KLayout deck's density and coverage rules on the routed tm_seq.

These have not been verified:

- tm_bias, tm_curv and tm_mirror are simulated as schematics with estimated wire loads, so the area and the extracted behaviour of the whole core are not known.
- The noise of vf, the output compliance and loads of vf other than the testbenches' have not been simulated.
- The model's wake law has one time constant and was fitted over a span chosen from these records, so a slower tail in a later design would show as a model_wake miss.

The tightest margins of the rows that are met are IPTAT/IREF1 after start-up (1.2475 against 1.25 at ff_hot and 70 C), the change of vf across the rail (0.933% against 1% at ff_hot) and the wake-up time (46.0 µs against 50 µs at ff_hot and 0 C, set by icorr).
