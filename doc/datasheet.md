# temper-millivolt datasheet

temper-millivolt is the duty-cycled bias core of an IHP SG13G2 body-sensor chip. It gives the temperature channel a resistorless floating voltage vf = vfp − vfn of 16.8 mV at the typical corner, held within 1% of its 25 C value from 0 to 70 C without trimming, and four gated output currents of 100 nA for the rest of the sensor front end. It runs from the always-on rail on sg13_lv MOS only and is powered up by the system for each sample.

The core contains four blocks. tm_bias is a self-cascode beta-multiplier reference near 100 nA with its own start-up, a release boost and power-down. tm_fvs is the floating voltage source of Ueno et al. (Floating reference voltage circuit for PTAT current generation using subthreshold MOS characteristics, section 3.1). Its sizes hold K3·K2·KD2 = K4·K1·KD1 exactly, so vf is the sum of size-dependent threshold differences, whose temperature coefficients are made to cancel at all five process corners. tm_curv is a piecewise-linear corrector after section 4.2 of the same paper, which can pull the ends of the curve down by injecting current into MD2 below a low and above a high crossover temperature. Its gains are bounded, because its crossovers move by tens of kelvin between dies, so on the nominal die it injects at most 10 pA and the curve is set by tm_fvs. tm_mirror holds the four gated pMOS outputs.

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

The figures below were simulated at five corners, which are the specification's. The two skewed corners move the nMOS and pMOS devices apart, which is where a law that balances an nMOS term against a pMOS term shows its error.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | typical |
| ss_cold | ss | 1.1 V | 0 C | wcs |
| ff_hot | ff | 1.32 V | 70 C | bcs |
| sf_cold | sf | 1.1 V | 0 C | wcs |
| fs_hot | fs | 1.1 V | 70 C | bcs |

The four crossings of ss and ff that these corners leave out (ss at 1.32 V, ff at 1.1 V, and both with the passives swapped) were run once with each block's shortest bench (Crossing runs, `doc/crossings.md`). The skews at the other end of the rail were not run.

## Electrical characteristics

Min and Max are over the five corners and Typ is the tt value. The runs are these:

| Run | What was run |
|---|---|
| Sign-off | The last whole sign-off run, `make check` by `.ci/run` on a clean clone of commit c32c0b2 (`signoff run` on `signoff/core.toml` and `signoff/fvs.toml`), whose table is in the README (Results) |
| Plot | `make plot` on 2026-12-24, on the circuits and benches now in commit c801c9c, which runs `signoff sim signoff/core.toml drift --corner CORNER --samples 0` and the same for the supply bench at each corner, and `signoff sim signoff/core.toml wake --corner CORNER --samples 0 --at temp=0` |
| Mismatch | `make mismatch` on 2026-12-24, on the circuits and benches now in commit c801c9c, with 300 mismatch samples of the operating point at tt and 100 samples of the drift sweep at each corner (Mismatch runs, `doc/mismatch.md`) |

Every row of the first table is tagged extracted. The noise rows are .noise at the running point of the settled core, as the noise bench prints them beside its row's figure; the noise of the duty-cycled core was not simulated.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Floating voltage vf | after wake-up, each corner | 13.90 (ff_hot) | 16.78 | 19.54 (ss_cold) | mV | Sign-off, core bench |
| Drift of vf, corrector on | worst change from the 25 C value over 0 to 70 C | 0.163 (sf_cold) | 0.171 | 0.292 (ff_hot) | % | Sign-off and Plot, drift bench |
| Drift of vf, corrector off | as above, same die | 0.165 (sf_cold) | 0.168 | 0.278 (ff_hot) | % | Plot, drift bench |
| Drift added by the corrector | on less off, same die, floored at zero | 0 | | 0.0143 (ff_hot) | points | Sign-off, drift bench |
| Drift of vf on mismatch samples | tt and ff_hot, corrector on, 30 samples each | | | 0.659 (ff_hot) | % | Sign-off, drift bench |
| Drift of vf on mismatch samples | each corner, corrector on, 100 samples each | | | 0.796 (ff_hot) | % | Mismatch |
| Mismatch sigma of vf | tt, 25 C, 30 samples, over the mean | | 3.48 | | % | Sign-off, mismatch bench |
| Mismatch sigma of vf | tt, 25 C, 300 samples (0.50 mV at a mean of 16.74 mV) | | 3.00 | | % | Mismatch |
| Change of vf across the rail | 1.1 to 1.32 V, over the value at 1.2 V | 0.030 (tt) | 0.030 | 0.052 (ff_hot) | % | Sign-off and Plot, supply bench |
| Noise of vf | 0.1 Hz to 1 kHz, integrated, over vf | 0.057 (ss_cold) | 0.069 | 0.092 (ff_hot) | % | Sign-off, noise bench |
| Noise of vf | 0.1 Hz to 1 kHz, integrated | 10.9 (sf_cold) | 11.6 | 13.1 (fs_hot) | µV rms | Sign-off, noise bench |
| Noise density of vf | at 1 Hz | 2969 (sf_cold) | 3176 | 3557 (fs_hot) | nV/√Hz | Sign-off, noise bench |
| Noise density of vf | at 1 kHz | 215 (sf_cold) | 229 | 259 (fs_hot) | nV/√Hz | Sign-off, noise bench |
| Wake-up time | pd released, vf within 1% and the outputs within 2% of final, icorr within 2% or 0.1 nA, at 0 and 70 C | 26.4 (fs_hot, 0 C) | 28.1 (0 C) | 36.8 (sf_cold, 70 C) | µs | Sign-off, wake bench, with Typ from Plot |
| Active supply current | tt, 1.2 V, 25 C, four outputs on | | 2.26 | | µA | Sign-off, active bench (tt only) |
| Power-down current | 70 C | 0.88 | | 11.5 (ff_hot) | nA | Sign-off, pd bench |
| Output current error | worst enabled output against 100 nA | 0.17 (tt) | 0.17 | 13.1 (ff_hot) | % | Sign-off, core bench |
| Mismatch sigma of one output | tt, 25 C, 30 samples, over the mean | | 2.92 | | % | Sign-off, mismatch bench |
| Mismatch sigma of one output | tt, 25 C, 300 samples (3.37 nA at a mean of 100.4 nA) | | 3.36 | | % | Mismatch |
| Disabled output current | worst disabled output | | | 0.045 (ff_hot) | nA | Sign-off, core bench (worst case only) |
| Output current after a supply ramp | 10 µs and 1 ms ramps, 0 and 70 C, error against 100 nA | 0.9 | | 13.2 (ff_hot, 70 C) | % | Sign-off, startup bench |
| IPTAT/IREF1 after start-up | supply ramps, and pd release on a steady rail, 0 and 70 C | 0.900 | | 1.2251 (ff_hot, 70 C) | | Sign-off, startup and wake benches |
| IPTAT/IREF1 mismatch | tt, 25 C, 300 samples, sigma over the mean | | 8.30 | | % | Mismatch |
| Peak loop gain of the self-biased loops | tm_bias and the IPTAT loop, worst of the two | −5.47 | | −4.39 (ss_cold) | dB | Sign-off, stability bench |

The model and the sequencer have these figures in the same sign-off run (model bench and logic and flow benches):

| Parameter | Conditions | Min | Typ | Max | Unit | Tag |
|---|---|---|---|---|---|---|
| Model vf against the transistors | worst difference over 0 to 70 C, corrector on, over vf at 25 C | 0.0013 | | 0.0023 (sf_cold) | % | model |
| Model vf against the transistors across the rail | 1.1 to 1.32 V at the corner's temperature | 0.0012 | | 0.0026 (sf_cold) | % | model |
| Model drift of vf | 0 to 70 C, corrector on | 0.163 (sf_cold) | | 0.293 (ff_hot) | % | model |
| Model settling time against the transistors' | vf within 1% and the outputs within 2%, worst of 0 and 70 C | 2.1 | | 11.7 (fs_hot), missed | % | model |
| tm_seq pd release to ready | 64 clk cycles | 53.3 (1.2 MHz) | | 80.0 (0.8 MHz) | µs | RTL |
| tm_seq setup slack | routed, slow and fast Liberty, 5% derate, 1.2 MHz | 655.6 | | | ns | routed |
| tm_seq hold slack | as above | 0.115 (fast) | | | ns | routed |

Where a row has only Max, the sign-off records only the worst case. The temperature of the typical wake-up figure is 0 C, the colder of the two that the wake row uses. The model settles 3 µs later than the transistors at 0 C at sf_cold and fs_hot, which misses its own 10% row (listed as open).

## Typical curves

Every curve is tagged extracted (tm_fvs extracted, tm_bias, tm_curv and tm_mirror schematic) and comes from the Plot run. `make plot` draws them again from fresh runs, and its data files beside each picture name the bench, corner, temperature and command of their run.

### Floating voltage against temperature

The drift bench sweeps one core from 0 to 70 C in 2.5 C steps, first with corr_en high and then with it low. Both sweeps keep the same die, so the two curves differ by the corrector alone.

![Change of vf from its 25 C value at every corner](plots/drift.png)

| Corner | vf at 0 C, on / off | vf at 25 C, on / off | vf at 70 C, on / off | Drift on / off |
|---|---|---|---|---|
| tt (1.2 V) | 16.751 / 16.752 mV | 16.780 / 16.780 mV | 16.798 / 16.798 mV | 0.171 / 0.168% |
| ss_cold (1.1 V) | 19.546 / 19.546 mV | 19.577 / 19.577 mV | 19.616 / 19.616 mV | 0.200 / 0.202% |
| ff_hot (1.32 V) | 13.919 / 13.921 mV | 13.942 / 13.942 mV | 13.901 / 13.903 mV | 0.292 / 0.278% |
| sf_cold (1.1 V) | 18.141 / 18.141 mV | 18.170 / 18.170 mV | 18.199 / 18.200 mV | 0.163 / 0.165% |
| fs_hot (1.1 V) | 15.332 / 15.332 mV | 15.359 / 15.359 mV | 15.356 / 15.356 mV | 0.180 / 0.179% |

![vf against temperature at tt](plots/drift_tt.png)

![vf against temperature at ff_hot](plots/drift_ff_hot.png)

The per-corner pictures of ss_cold, sf_cold and fs_hot are in `doc/plots` beside these. The corrector changes vf by at most 2.3 µV at any corner (ff_hot at 70 C), because its gains are bounded. The curve with the corrector off is concave at every corner: it rises with temperature at tt, ss_cold, sf_cold and fs_hot, where a slope of 0.4 to 1.0 µV/K is left, and bows down at both ends at ff_hot, where 32 µV of bow above the chord of its ends sets the drift.

### Floating voltage against the rail

The supply bench sweeps vdd from 1.1 to 1.32 V in 10 mV steps, each corner at its own temperature, with the corrector on. vf rises with the rail at every corner, by 0.030 to 0.052% over the range (ff_hot the most). M1 and M2 sit in their own n-well on their common source, so the rail does not reach their thresholds.

![Change of vf from its value at 1.2 V against the rail](plots/supply.png)

### Wake-up

The wake bench holds the rail steady and releases pd at 100 µs together with the enables, as the sequencer does. Its final values come from a second core in the same deck that was started by a supply ramp. The Plot run draws it at every corner at 0 C only, so the table and the pictures below are at 0 C:

| Corner | vf within 1% | iout0 within 2% | vf in power-down | vf after the release, low / high |
|---|---|---|---|---|
| tt | 28.1 µs | 23.8 µs | 3.8 mV | −1.8 / 17.0 mV |
| ss_cold | 31.8 µs | 25.6 µs | 0.7 mV | −6.8 / 19.7 mV |
| ff_hot | 28.4 µs | 22.3 µs | 6.3 mV | 2.8 / 14.3 mV |
| sf_cold | 29.0 µs | 27.5 µs | 8.0 mV | 2.7 / 18.5 mV |
| fs_hot | 26.4 µs | 24.2 µs | 2.0 mV | −2.3 / 15.6 mV |

The last two columns are read from the plotted record, which leaves out points closer than 0.1 µs to the one before, so a spike shorter than that would not show.

![Wake-up of vf and iout0 at tt and 0 C](plots/wake_tt.png)

![Wake-up at sf_cold and 0 C](plots/wake_sf_cold.png)

Note that vf is not valid before the wake-up time has passed. In power-down vf holds a few mV set by leakage. After the release it dips below zero at some corners at 0 C, and it overshoots its final value by up to 20.4% (16.7 against 13.9 mV, ff_hot, 70 C, Sign-off run, wake bench, read point by point from its record) before it settles; at 0 C the overshoot is at most 2.9% (ff_hot). Your next stage must tolerate that swing, and must not sample vf before ready. Swings after a short pd pulse have not been characterised in this version.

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

The testbench (`rtl/tm_seq_tb.sv`) runs tm_seq at 0.8 and 1.2 MHz around the model with the wake law of the corner that settles latest (ss_cold at 0 C, 31.5 µs, and sf_cold at 70 C, 36.3 µs, in the sign-off run), after it has let a second model settle for the final values. It checks that ready never rises before vf is within 1% and every enabled output within 2% of its final value, that ready follows the pd release by at least 51.7 µs, and that the enables and ready drop before pd rises, with short samples, samples raised again at once and sample edges near the clk edge. It and the reset test, which fails on any unknown or floating output, gave no failure in the sign-off run.

tm_seq was routed by the kit's stock OpenROAD flow (`make flow`) into 126 cells with no router, antenna or DRC violation. The KLayout deck's 15 density and coverage markers are left out of that count, because those rules judge a whole chip after fill.

## Model parameters

The model (`model/tm_core.sv`) has the pins of tm_core plus the supply and the temperature as real inputs, and gives the currents in A. Its static law is

vf(T, vdd) = vf0(T) + S(T)·ln(Ibias(T, vdd)/Ibias(T)) − η(T)·VT·ln(1 + icorr(T)/I_MD2(T)) + s_vdd·(vdd − vdd_ref)

where vf0, S, η and I_MD2 come from tm_fvs alone (extracted) fed at the bias current of tm_bias alone, at 0.9 and 1.1 times it, and with two injections into MD2, Ibias(T, vdd) = Ibias(T)·(1 + b·(vdd − vdd_ref)) from tm_bias alone, and icorr(T) from tm_curv alone. After the pd release each output holds its power-down value for a dead time and then approaches its final value with one time constant, fitted to the whole core's wake at 0 and 70 C and interpolated between them. The parameter files are `model/params/CORNER.txt`, written by `make model-params` from the model bench. The model bench runs them at every sign-off against the fresh fit (row model_params).

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| vdd_ref (V) | 1.2 | 1.1 | 1.32 | 1.1 | 1.1 |
| s_vdd (mV/V) | 0.017 | 0.022 | 0.021 | 0.020 | 0.015 |
| b, bias current against supply (1/V) | 0.0255 | 0.0299 | 0.0562 | 0.0270 | 0.0491 |
| Ibias at 0 / 25 / 70 C (nA) | 95.9 / 100.0 / 105.3 | 90.5 / 94.7 / 99.1 | 100.8 / 104.9 / 112.8 | 92.9 / 97.1 / 101.5 | 98.2 / 102.3 / 108.2 |
| vf0 at 0 / 25 / 70 C (mV) | 16.752 / 16.780 / 16.798 | 19.546 / 19.577 / 19.617 | 13.921 / 13.942 / 13.905 | 18.141 / 18.170 / 18.201 | 15.332 / 15.360 / 15.357 |
| S at 0 / 25 / 70 C (mV) | 0.290 / 0.235 / 0.174 | 0.276 / 0.221 / 0.122 | 0.303 / 0.261 / 0.233 | 0.365 / 0.225 / 0.145 | 0.295 / 0.245 / 0.203 |
| η at 0 / 25 / 70 C | 3.70 / 3.76 / 3.90 | 3.66 / 3.72 / 3.84 | 3.72 / 3.77 / 3.95 | 3.69 / 3.75 / 3.86 | 3.69 / 3.75 / 3.90 |
| I_MD2 at 0 / 25 / 70 C (nA) | 264 / 276 / 291 | 249 / 262 / 274 | 276 / 287 / 310 | 254 / 266 / 278 | 271 / 283 / 301 |
| icorr at 0 / 70 C (pA) | 1.1 / 1.3 | -0.1 / 0.2 | 4.8 / 9.5 | 0.0 / 3.1 | 1.4 / 0.6 |
| vf dead time / time constant at 0 C (µs) | 9.9 / 4.3 | 20.1 / 2.5 | 7.0 / 5.1 | 8.6 / 4.9 | 7.3 / 4.8 |
| vf dead time / time constant at 70 C (µs) | 5.8 / 6.6 | 9.3 / 6.2 | 4.0 / 7.2 | 10.2 / 6.7 | 2.0 / 7.2 |
| Output dead time / time constant at 0 C (µs) | 3.0 / 5.3 | 4.6 / 5.4 | 1.8 / 5.3 | 6.3 / 5.4 | 3.9 / 5.2 |
| Output dead time / time constant at 70 C (µs) | 5.8 / 5.5 | 7.6 / 5.8 | 4.5 / 5.2 | 8.8 / 5.7 | 6.5 / 5.4 |

The four outputs have the same law to within 0.1%. S is the slope of vf against the logarithm of the feed current, and vf0 is vf with the corrector's current left out. Note that the model's vf rises with one time constant, so it does not show the dip and the overshoot of the transistors' vf after the release, and at 0 C at sf_cold and fs_hot it settles 3 µs later than the transistors (model_wake, listed as open). icorr is not a pin of the model. The supply law was compared with the whole core at each corner's temperature only.

## Layout

tm_fvs is drawn in Magic from the kit's device generators (`layout/tm_fvs.tcl`). Each device is folded into a multi-row array of its units, every array is ringed by dummy units tied off in the schematic (the dummies in the pair's well on vs), tie strips run between the rows, and vfp and vfn run side by side on the same layers with spines of equal length. It occupies 29,915 µm² at a gate density of 0.309, passes the kit's DRC with no error and matches its schematic in LVS (Sign-off, tm_fvs configuration). The wiring capacitances of vfp and vfn differ by 0.67% of the larger. The project's own checks of LU.b and of the wide-metal spacing pass. tm_bias, tm_curv and tm_mirror are not drawn yet.

![Layout of tm_fvs](tm_fvs_layout.png)

## Not met or not verified

These items are open in this version (the project's pending list, `signoff/pending`):

- The model's settling time misses its own row (within 10% of the transistors') at the two skewed corners, at 0 C: 10.8% at sf_cold and 11.7% at fs_hot. There vf rings back to 0.9 of its band after it first settles, and the model's single time constant includes that return.
- tm_fvs occupies 29,915 µm², against the goal of half the 42,658 µm² of its earlier drawing.
- The crossovers of the corrector do not stay within 5 K over the corners (low 7.1 to 45.2 C, high 43.3 to 65.4 C, curv bench). The gains are bounded instead, so the corrector injects at most 10 pA on the nominal die.
- The curve with the corrector off is concave at every corner, not convex as the plan asks, so the corrector cannot help it.
- The output cascode xcf of tm_bias has 44 mV above its saturation voltage at ss_cold, 1.1 V and 0 C, against the 0.1 V of margin that the design review asks for.
- The flow's violation count leaves out the KLayout deck's density and coverage rules on the routed tm_seq.
- tm_bias, tm_curv and tm_mirror are not drawn, the model is not yet written as its equations, and the DC load limit of vfp and vfn, the swing after a short pd pulse and the outputs' compliance are not characterised.

These have not been verified:

- tm_bias, tm_curv and tm_mirror are simulated as schematics with estimated wire loads, so the area and the extracted behaviour of the whole core are not known.
- The skewed corners were run at one end of the rail each (sf at 1.1 V and 0 C, fs at 1.1 V and 70 C); the other ends were not run.
- Loads of vf other than the testbenches' have not been simulated.
- The noise figures are .noise at the running point of the settled core; the noise of the duty-cycled core was not simulated.
