# Error budget

The budget takes the plan's split, which was set before sizing, and the runs are held against it. The floating voltage vf is budgeted in microvolts at the lowest corner value, so that a contributor keeps its share where vf is smallest. Figures are from the whole sign-off run named in the README (tm_fvs extracted, capacitance only, the other blocks schematic), unless a line names another run.

vf at 25 C over the five corners (extracted, drift bench's vfloat25_mv):

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| vf at 25 C | 16.78 mV | 19.58 mV | 13.94 mV | 18.17 mV | 15.36 mV |

ff_hot is the lowest corner, and every row given as a share of vf is budgeted there.

## Drift

The specification's row allows ±1.0% of the 25 C value from 0 to 70 C at every corner, so ±139 µV at ff_hot. The plan's shares are scaled to that total, and the bias law has a line of its own.

| Contributor | Budget | How it is held | Run |
|---|---|---|---|
| Curvature of the uncorrected curve | ±46 µV | The slope with the corrector off is nulled against the real bias law at all five corners (0.4 to 1.0 µV/K left at 35 C, −0.2 µV/K at ff_hot). The curve is concave at each, with 6 to 32 µV of bow above the chord of its ends, the most at ff_hot (make plot) | With the corrector off: 28.3, 39.5, 38.7, 30.1 and 27.4 µV at tt, ss_cold, ff_hot, sf_cold and fs_hot |
| Bias law through vf's feed sensitivity | ±29 µV | tm_bias rises 9.3 to 11.9% from 0 to 70 C over the corners (0.089 to 0.112 e-folds), and vf moves 0.22 to 0.26 mV for each e-fold of its feed at 25 C, so 20 to 29 µV at the hot end, the most at ff_hot. The null takes it in at each corner | Bias law and feed sensitivity from the model's block runs (`model/params`): Ibias at 0 and 70 C and the slope S of vf against ln(feed) |
| PTAT residual of the product rule, ηn·VT·Λ·(1 − r) | 0 | MD1 and MD2 are built of one 5/3 unit (KD1 = KD2 = 5/18), so Λ = ln(KD1/KD2) = 0 and the term vanishes whatever r is | r = ηn/ηp of the MD unit against the pair unit, read from the device tables (`make devices`, `doc/devices.md`): 1.011, 1.005, 1.009, 1.006, 1.012 at tt, ss, ff, sf, fs |
| Process spread of the linear coefficient | ±30 µV | Geometry chosen at all five corners at once, M1 and M2 from one unit, so the pair adds no size-dependent pMOS term | Within the first line: the worst corner in µV is 39.5 µV |
| Corrector harm | ±7 µV | Rows corrector_excess (nominal die, every corner) and corrector_excess_samples (30 dies at tt and ff_hot): at most 0.05 points | 0.0143 points (2.0 µV) at ff_hot, worst of 30 dies 0.0199 points (sample 4) |
| Solver tolerance (reltol 1e-4) | ±1 µV | The drift and excess figures were run once more at reltol 1e-6 on the same die | See below: at most 0.4 µV |
| Extraction (junctions, wiring, drawn geometry) | ±12 µV | tm_fvs is drawn and every row runs on its extracted netlist | In every figure of this table |
| Margin | ±14 µV | | |
| Total | ±139 µV | | With the corrector on: 28.7, 39.1, 40.7, 29.5 and 27.7 µV (0.171, 0.200, 0.292, 0.163, 0.180%) |

The corrector is nearly inert on the nominal die. Its gains are bounded (tm_curv, output mirror), because IPTAT/IREF1 spreads by about 8% sigma between dies (`doc/mismatch.md`), which moves the crossovers by tens of kelvin. A correction sized for the nominal die would land at the wrong temperature on many others: with the earlier gains the corrector added up to 0.63 points on some dies at ff_hot. Building IREF1 and IREF2 inside tm_curv from devices of the IPTAT loop was the other way open. It was not taken, because the ratio would still carry the IPTAT loop's own spread, which is most of the 8%. The curvature is left to the geometry of tm_fvs. The corrector's end currents are at most 10 pA on the nominal die at every corner (curv bench).

### Solver tolerance

The drift and corrector_excess figures were run at reltol 1e-4 (as the sign-off runs them) and at 1e-6, on the same die, at ff_hot (the drift bench at ff_hot, `signoff sim signoff/core.toml drift --corner ff_hot`, on the nominal die and on samples 4 and 5 of the fixed-seed draw, once with each reltol in the simulator options):

| Die | Drift at 1e-4 / 1e-6 | Excess at 1e-4 / 1e-6 |
|---|---|---|
| Nominal | 0.2929 / 0.2925% | 0.01494 / 0.01477 points |
| Sample 4 | 0.2431 / 0.2429% | 0.01999 / 0.01972 points |
| Sample 5 | 0.6588 / 0.6591% | |

The sign-off run gives 0.2922% and 0.0143 points on the nominal die, 0.0007 and 0.0006 points from the 1e-4 run above, because its operating points started from renewed guesses; that is of the size of the tolerance's own effect. Every figure moves by less than a tenth of its margin to its row (0.034 points for the drift of sample 5, 0.003 points for the excess of sample 4), so the sign-off keeps 1e-4.

## Supply

The row allows 1.0% from 1.1 to 1.32 V at every corner. M1 and M2 sit in their own n-well on their common source, so the rail does not move their thresholds through the body effect. The change across the rail is 0.0295, 0.0336, 0.0516, 0.0334 and 0.0350% at tt, ss_cold, ff_hot, sf_cold and fs_hot (7.2 µV at ff_hot), against the goal of 0.8%.

## Noise

The project's row allows 0.1% of vf from 0.1 Hz to 1 kHz at every corner, which is 13.9 µV rms at ff_hot. The figures are .noise at the running point of the whole core with the benches' load (`bench/noise.sp`), so they are the noise of the settled core, not of a duty-cycled one.

| Corner | Integrated, 0.1 Hz to 1 kHz | Over vf | Spot at 1 Hz | Spot at 1 kHz |
|---|---|---|---|---|
| tt | 11.61 µV | 0.0692% | 3176 nV/√Hz | 229 nV/√Hz |
| ss_cold | 11.14 µV | 0.0570% | 3067 nV/√Hz | 217 nV/√Hz |
| ff_hot | 12.73 µV | 0.0916% | 3441 nV/√Hz | 255 nV/√Hz |
| sf_cold | 10.87 µV | 0.0599% | 2969 nV/√Hz | 215 nV/√Hz |
| fs_hot | 13.05 µV | 0.0850% | 3557 nV/√Hz | 259 nV/√Hz |

The integrated and spot figures are the noise bench's at each corner in the sign-off run. The split at ff_hot is from the bench's per-device contributions in a schematic run of the same bench (`signoff sim signoff/core.toml noise --corner ff_hot --schematic`, total 12.73 µV), and is held to this budget:

| Devices | Budget | Run | Share of the power |
|---|---|---|---|
| Feed copies into MD1 and MD2 (24 pMOS of 1.8/8) | 7.0 µV | 6.88 µV | 29.2% |
| M1 (six strings of two 6/8 units) | 5.8 µV | 5.60 µV | 19.4% |
| M2 (as M1) | 5.8 µV | 5.60 µV | 19.4% |
| MD1 (24 units of 5/3) | 4.7 µV | 4.56 µV | 12.8% |
| MD2 (54 units of 5/3) | 3.8 µV | 3.61 µV | 8.1% |
| M3 (fourteen 8.4/4 units) | 3.2 µV | 3.02 µV | 5.6% |
| M4 (fourteen 8.4/4 units) | 3.2 µV | 2.99 µV | 5.5% |
| Tail, tm_bias and tm_curv | 0.5 µV | 0.2, 0.10 and 0.03 µV | under 0.1% |
| Total (root sum of squares) | 13.5 µV | 12.73 µV | |

Flicker noise dominates: the spot noise falls by 14 times from 1 Hz to 1 kHz. The copies were the largest source once the pair was enlarged, and were rebuilt as strings of six 1.8/8 units, which raised their gate area to 86 µm² a string. The temperature channel turns relative noise of vf into relative error of its PTAT current, so 0.09% at ff_hot is about 0.3 K at 343 K.

## Mismatch

The row allows a sigma of 5% of the mean at 25 C on 30 samples at tt. The aim is 3.75% on 300 samples. The kit draws threshold and mobility per device (A_VT about 3.9 mV·µm for nMOS and 2.2 mV·µm for pMOS), and each device of tm_fvs enters vf with a weight of one.

| Device | Gate area | Sigma, from A_VT | Share of the variance |
|---|---|---|---|
| MD1 (nMOS, 24 units of 5/3) | 360 µm² | 0.206 mV | 29% |
| MD2 (nMOS, 54 units of 5/3) | 810 µm² | 0.137 mV | 13% |
| M1 (pMOS, twelve 6/8 units) | 576 µm² | 0.092 mV | 6% |
| M2 (pMOS, as M1) | 576 µm² | 0.092 mV | 6% |
| M3 (nMOS, fourteen 8.4/4 units) | 470 µm² | 0.180 mV | 22% |
| M4 (nMOS, as M3) | 470 µm² | 0.180 mV | 22% |
| Feed copies (four strings of six 1.8/8 units, 86 µm² each) | 346 µm² | about 0.07 mV through the feed ratio | 3% |
| Tail (four 10/1 units) | 40 µm² | common to both halves | |
| Ibias mismatch through the feed sensitivity of vf | | 0.008 mV | |
| Total of the lines above | 3,648 µm² | 0.38 mV | |

The 300-sample run gives 0.50 mV at a mean of 16.74 mV, 3.00% of the mean (`make mismatch`, `doc/mismatch.md`), which meets the aim. The lines above add to 0.38 mV, so about two fifths of the measured variance is not in them. The lines count the threshold term only, while the kit also draws mobility and the dimensions of each instance; the share of each of those was not separated by a run. Every size-effect device is built of at least 12 instances at L of 3 µm or more.

For the least total variance at a fixed gate area, each device's area goes as its A_VT, which gives each nMOS device the same share and each pMOS device 0.56 of it. The split above departs from that in two places, for reasons that are not mismatch. MD1 and MD2 share one unit, so their unit counts (24 and 54) are set by the ratio that sets vf, and MD1 carries the largest share. M1, M2 and the copies were enlarged beyond their mismatch share for flicker noise, which the noise row needs at ff_hot.

## Wake-up

The row allows 50 µs from the pd release to vf within 1% and the bias currents within 2%, at 0 and 70 C on every corner. The sign-off run gives:

| Corner | 0 C | 70 C |
|---|---|---|
| tt | 28.1 µs | 33.8 µs |
| ss_cold | 31.8 µs | 36.4 µs |
| ff_hot | 28.4 µs | 32.3 µs |
| sf_cold | 29.0 µs | 36.8 µs |
| fs_hot | 26.4 µs | 34.4 µs |

vf sets the figure everywhere, and the worst case, 36.8 µs at sf_cold and 70 C, leaves 26% of margin. icorr settles within 5.5 µs at every corner.

Node by node, `meas/wake_nodes.tcl` runs the wake bench at one corner and temperature (extracted tm_fvs) and writes the inner nodes of the woken core and of the bench's reference core, which was started by a rail ramp and has settled. Each node's time is the time after the pd release from which it stays within 0.3 mV of the reference core's value, which on a gate line in weak inversion is about 1% of the current that it sets. The budget is the plan's, written before these runs, for the time from the release until each stage is within its share of the row's bands.

| Stage | Node | Budget | ff_hot, 0 C | sf_cold, 70 C |
|---|---|---|---|---|
| tm_bias start-up and boost | ib_curv, ib_mir | 10 µs | 25.2, 30.5 µs | 35.6, 41.0 µs |
| tm_curv IPTAT line | ptat_p | ≤ 30 µs, in parallel | 24.0 µs | 42.8 µs |
| tm_fvs copy line | ib_fvs | 12 µs | 42.0 µs | 53.2 µs |
| Tail line of tm_fvs | tail | in the copy line | 35.4 µs | 46.2 µs |
| MD1 and MD2 nodes | d1, icorr | in the copy line | 37.0, 37.3 µs | 48.2, 48.5 µs |
| Common source of the pair | vs | in the copy line | 40.6 µs | 52.0 µs |
| M3 and M4 nodes | vfn, vfp | 15 µs | 39.5, 39.3 µs | 51.1, 50.7 µs |
| vf within 1% (the row) | vfp − vfn | 50 µs | 28.4 µs | 36.8 µs |

Every node of the chain is slower than the plan's shares, and the copy line is the slowest: its gate carries the 24 copy strings of tm_fvs, and tm_bias's output settles its last percent slowly. vf is nevertheless within 1% well before its nodes are within 0.3 mV, because vf is the difference of two nodes fed from the same line. A common error of the feed moves both vfp and vfn, and moves vf only through its feed sensitivity of about 0.25 mV for each e-fold, so a 1% error of the feed is 2.5 µV of vf, under 2% of its band. The figure that counts is the row's, and the nodes show where a later change would cost time: anything that slows the copy line or the tm_bias output moves every node of tm_fvs with it. The IPTAT line, built of 1u/4u units, is no longer on the critical path at ff_hot and 0 C.

## Supply current

| Block | Budget at 1.2 V, 25 C |
|---|---|
| tm_bias | 0.5 µA |
| tm_fvs (feeds 2 × 200 nA, tail 400 nA, tail line 100 nA) | 1.0 µA |
| tm_curv | 0.4 µA |
| tm_mirror (four outputs and its diode) | 0.5 µA |
| Total against the 3 µA row | 2.4 µA |

Power-down is budgeted at 20 nA at ff_hot against the 50 nA row. Every path from vdd to vss crosses an off device with VGS = 0, every gate line is parked, the digital inputs are static and every device has its junction areas.

## Headroom at ss_cold and sf_cold, 1.1 V, 0 C

The margins are VDS less the kit's saturation voltage (vdss of the operating point), read once with the running core at 1.1 V and 0 C (schematic run of the core bench's operating point), for every device that is not a lower unit of a series stack. Devices meant to work in triode (the triode halves of both self-cascodes and the series switches) and the diodes are left out.

| Device | ss_cold | sf_cold |
|---|---|---|
| tm_bias output cascode xcf (ib_fvs) | 44 mV (VDS 0.144 V) | 132 mV |
| tm_fvs M2, top units | 244 mV | 170 mV |
| tm_fvs tail xt | 309 mV | |
| tm_fvs feed copies | 550 mV | |
| tm_curv IREF2 source xref_high, comparator off at 0 C | −47 mV | −41 mV |

xcf misses the review's 0.1 V at ss_cold. Its VDS is 6.1 VT, so its current error in weak inversion is about 0.2%, but the item stays open in `signoff/pending` for the redraw of tm_bias. xref_high is out of saturation only while its comparator is off, which is its state at 0 C.
