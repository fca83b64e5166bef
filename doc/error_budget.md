# Error budget

The budget takes the plan's split, which was set before sizing, and the runs are held against it in the last section. The floating voltage vf is budgeted in microvolts at the lowest corner value, so that a contributor keeps its share when vf moves over the corners.

## Drift

The specification's row allows ±1.0% of the 25 C value from 0 to 70 C at every corner. The lowest corner vf is at ff_hot, about 10 mV, so the budget is ±100 µV. The table keeps the plan's shares, scaled to that total.

| Contributor | Budget | How it is held |
|---|---|---|
| Residual curvature after correction, typical | ±33 µV | The uncorrected curve is nulled in slope and left slightly convex, so the corrector only pulls its ends down |
| Corrector corner error (crossover shift, gain) | ±21 µV | IPTAT/IREF1 tracks over the corners, crossovers within ±5 K, end currents below 1 nA |
| Process spread of the linear coefficient, untrimmed | ±21 µV | Geometric terms chosen at all three corners at once, with the real temperature law of Ibias |
| Supply and Ibias drift | ±8 µV | vf moves about 1.2 mV for each e-fold of the bias current, and Ibias moves 1.2% over the rail |
| Extraction (junctions, wiring, drawn geometry) | ±8 µV | Not measured yet, tm_fvs is not drawn |
| Margin | ±9 µV | |

The bias current of tm_bias rises about 9% from 0 to 70 C, not falling as the plan assumed, because the kit's self-cascode follows the mobility less than VT squared. The slope of vf was nulled against that measured law.

## Mismatch

The row allows a sigma of 5% of the mean at 25 C, 0.75 mV at 15 mV. The target is 0.55 mV, because a 30-sample sigma scatters about 13%. The kit draws threshold and mobility per device (3.9 mV·µm nMOS, 2.2 mV·µm pMOS), and each device of tm_fvs enters vf with a weight of one.

| Device | Area (µm²) | Sigma |
|---|---|---|
| MD1 (nMOS) | 240 | 0.25 mV |
| MD2 (nMOS) | 432 | 0.19 mV |
| M1 (pMOS) | 240 | 0.14 mV |
| M2 (pMOS) | 120 | 0.20 mV |
| M3 (nMOS) | 360 | 0.21 mV |
| M4 (nMOS) | 164 | 0.30 mV |
| Feed copies into MD1 and MD2 (0.45% in current) | 2 × 80 | 0.15 mV |
| Ibias mismatch (15% sigma) through the current sensitivity of vf | | 0.18 mV |
| Total by hand | | 0.59 mV |

Every size-effect device is built of at least eight instances at L of 2 µm or more, so the per-instance draws of length and width (2 nm and 4 nm) average out.

## Wake-up

The row allows 50 µs from the pd release to vf within 1% and the bias currents within 2%, at 0 and 70 C on every corner. The budget is taken at ss_cold and 0 C, node by node, as C·ΔV/I for the slew plus about 5 C/gm for the final settling at each node's own current.

| Stage | Node load | Budget |
|---|---|---|
| tm_bias start-up and boost | 0.3 pF gate lines | 10 µs |
| tm_fvs copy line (ib_fvs) | 2.5 pF, 0.6 V swing, boosted | 12 µs |
| MD1 and MD2 nodes | 4 to 7 pF, 0.3 V at 200 nA | in the line above |
| M3 and M4 nodes (vf) to 1% | 5 pF at 200 nA | 15 µs |
| tm_curv loop and comparators | sub-pF at 50 nA | in parallel, ≤ 30 µs |
| Margin | | 13 µs |

## Supply current

| Block | Budget at 1.2 V, 25 C |
|---|---|
| tm_bias | 0.5 µA |
| tm_fvs (feeds 2 × 200 nA, tail 400 nA, tail line 100 nA) | 1.0 µA |
| tm_curv | 0.4 µA |
| tm_mirror (four outputs and its diode) | 0.5 µA |
| Total against the 3 µA row | 2.4 µA |

Power-down is budgeted at 20 nA at ff_hot against the 50 nA row. Every path from vdd to vss crosses an off device with VGS = 0, every gate line is parked, the digital inputs are static and every device has its junction areas.

## Headroom at ss_cold, 1.1 V

| Path | Stack | Margin |
|---|---|---|
| tm_fvs pair | weak-inversion tail, pMOS pair in weak inversion, MD diode | more than 0.1 V |
| tm_fvs feeds | pMOS copy at 0.15 V overdrive above the MD node | more than 0.3 V |
| tm_bias loop | pMOS diode, nMOS pair in weak inversion | 0.118 V on the pair diode |
| tm_mirror output | pMOS source, switch, load diode | 0.37 V |

## Check against the runs

These figures are schematic, from the whole sign-off run named in the README.

| Item | Budget | Run |
|---|---|---|
| Drift at tt, corrector on | ±33 µV (residual) | 0.31%, 45 µV |
| Drift at ss_cold and ff_hot, corrector on | ±100 µV at 10 mV | 0.49% of 18.4 mV (91 µV), 0.50% of 10.5 mV (53 µV) |
| Mismatch sigma | 0.55 mV target, 0.75 mV row | 0.63 mV (4.5% of the mean) |
| Wake at ss_cold, 0 C | 50 µs | 9 µs; the worst case is 24.5 µs at tt, 0 C, set by icorr |
| Supply current at tt | 2.4 µA | 2.34 µA |
| Power-down at ff_hot, 70 C | 20 nA | 17.6 nA |

The drift at ss_cold and ff_hot uses the whole budget. The corner spread of the linear coefficient is about ±1.5 µV/K, three times its share, and the early high crossover at ff_hot takes the corrector's share. Mismatch is above its target. A rerun of the 30 samples with the corrector off, on the design before the last trim of M4, gave 0.68 mV against 0.63 mV with it on, so the spread comes from the floating source and the bias level, not from the corrector.
