# Error budget

The budget takes the plan's split, which was set before sizing, and the runs are held against it in the last section. The floating voltage vf is budgeted in microvolts at the lowest corner value, so that a contributor keeps its share when vf moves over the corners.

## Drift

The specification's row allows ±1.0% of the 25 C value from 0 to 70 C at every corner. The lowest corner vf is at ff_hot, 8.4 mV, so the budget is ±84 µV. The table keeps the plan's shares, scaled to that total.

| Contributor | Budget | How it is held |
|---|---|---|
| Residual curvature after correction, typical | ±28 µV | The slope with the corrector off is nulled at all three corners and the curve is convex at each, so the corrector only pulls its ends down |
| Corrector harm where its crossovers move | ±4 µV | Row corrector_excess: at most 0.05 points above the drift with the corrector off, on one die |
| Corrector residual error at the corner it serves | ±13 µV | Each end's gain is set at ff_hot, where both ends bow least |
| Process spread of the linear coefficient, untrimmed | ±18 µV | Geometry chosen at all three corners at once, with the real temperature law of Ibias |
| Supply and Ibias drift | ±7 µV | vf moves about 1.1 to 1.7 mV for each e-fold of the bias current |
| Extraction (junctions, wiring, drawn geometry) | ±7 µV | tm_fvs is drawn, and the rows run on its extracted netlist |
| Margin | ±7 µV | |

## Mismatch

The row allows a sigma of 5% of the mean at 25 C, 0.65 mV at 13 mV. The aim is 3.75% on 300 samples, because a 30-sample sigma scatters about 13%. The kit draws threshold and mobility per device (3.9 mV·µm nMOS, 2.2 mV·µm pMOS), and each device of tm_fvs enters vf with a weight of one.

| Device | Area (µm²) | Sigma |
|---|---|---|
| MD1 (nMOS, eight 40/1.6) | 512 | 0.17 mV |
| MD2 (nMOS, twelve 24/3.2) | 922 | 0.13 mV |
| M1 (pMOS) | 240 | 0.14 mV |
| M2 (pMOS) | 120 | 0.20 mV |
| M3 (nMOS, ten 12/3.6) | 432 | 0.19 mV |
| M4 (nMOS, nine 10.8/2.4) | 233 | 0.26 mV |
| Feed copies into MD1 and MD2 (0.45% in current) | 2 × 80 | 0.15 mV |
| Ibias mismatch (3.4% sigma) through the current sensitivity of vf | | 0.05 mV |
| Total of the lines above | | 0.48 mV |

The 300-sample run gives 0.51 mV, 3.95% of the mean (`make mismatch`, `doc/mismatch.md`), so M4 is now the largest single share. Every size-effect device is built of at least eight instances at L of 1.6 µm or more, so the per-instance draws of length and width (2 nm and 4 nm) average out.

## Wake-up

The row allows 50 µs from the pd release to vf within 1% and the bias currents within 2%, at 0 and 70 C on every corner. The budget is taken at ss_cold and 0 C, node by node, as C·ΔV/I for the slew plus about 5 C/gm for the final settling at each node's own current.

| Stage | Node load | Budget |
|---|---|---|
| tm_bias start-up and boost | about 1.5 pF gate lines | 10 µs |
| tm_fvs copy line (ib_fvs) | 2.5 pF and its extracted wiring, 0.6 V swing, boosted | 12 µs |
| MD1 and MD2 nodes | 6 to 9 pF and their extracted wiring, 0.3 V at 200 nA | in the line above |
| M3 and M4 nodes (vf) to 1% | 5 pF at 200 nA | 15 µs |
| tm_curv loop and comparators | up to 7 pF on the IPTAT line at 28 nA | in parallel, ≤ 30 µs |
| Margin | | 13 µs |

The corrector's output sets the worst case at ff_hot and 0 C, where icorr takes 46 µs to come within 2% of its final value. The IPTAT line carries the large matched pMOS of the ratio, and icorr is the small difference between IPTAT and IREF1, so IPTAT must settle to about 0.1% before icorr is within 2%. This stage is over its 30 µs share, and the margin of the row is 4 µs there.

## Supply current

| Block | Budget at 1.2 V, 25 C |
|---|---|
| tm_bias | 0.5 µA |
| tm_fvs (feeds 2 × 200 nA, tail 400 nA, tail line 100 nA) | 1.0 µA |
| tm_curv | 0.4 µA |
| tm_mirror (four outputs and its diode) | 0.5 µA |
| Total against the 3 µA row | 2.4 µA |

Power-down is budgeted at 20 nA at ff_hot against the 50 nA row. Every path from vdd to vss crosses an off device with VGS = 0, every gate line is parked, the digital inputs are static and every device has its junction areas.

## Headroom at ss_cold, 1.1 V, 0 C

The margins are VDS less the kit's saturation voltage (vdss of the operating point), read once with the running core at ss_cold, 1.1 V and 0 C, for every device that is not a lower unit of a series stack. Devices meant to work in triode (the triode halves of both self-cascodes and the series switches) and the diodes are left out. The tightest devices are these.

| Device | VDS | Saturation voltage | Margin |
|---|---|---|---|
| tm_bias output cascode xcf (ib_fvs) | 0.152 V | 0.100 V | 52 mV |
| tm_curv IREF2 source xref_high, comparator off at 0 C | 0.048 V | 0.094 V | the comparator's off state |

xcf misses the review's 0.1 V. Its VDS is 6.5 VT, so its current error in weak inversion is about 0.15%, but the item stays open in `signoff/pending`.

## Check against the runs

The figures come from the whole sign-off run named in the README, with tm_fvs extracted and the other blocks schematic.

| Item | Budget | Run |
|---|---|---|
| Drift at tt, corrector on | ±28 µV (residual) | see the README table |
| Drift at ss_cold and ff_hot, corrector on | ±84 µV at 8.4 mV | see the README table |
| Mismatch sigma | 3.75% aim, 5% row | 3.95% on 300 samples, 3.6% on the row's 30 |
| Wake at ss_cold, 0 C | 50 µs | 26 µs; the worst case is 46 µs at ff_hot, 0 C, set by icorr |
| Supply change at ff_hot | 1% row | 0.93% (79 µV), the tightest of the binding rows |
