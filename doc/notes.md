# Design failure notes

Each entry is a failure met while building the core, with its cause and its fix. Figures are schematic unless stated.

## Concave drift from diodes out of saturation

The first search for tm_fvs sizes used single large devices (about 340 µm² each) at 200 nA. Every candidate near the wanted vf bowed down by 0.3 to 3 mV over 0 to 70 C, which a corrector that only pulls the ends down cannot mend. At 200 nA in such a device the current density is a few nA per square, and the lv nMOS diode sits at 30 to 60 mV of VGS at 70 C. With VDS equal to VGS that is 1 to 2 VT, so the diode is out of saturation by a temperature-dependent amount. The nMOS devices were rebuilt as stacks of long instances in series, which keeps the area for matching and raises the density to 100 to 400 nA per square. The diodes now sit above 5 VT and the uncorrected bow is below 0.1 mV.

## Bias current rising with temperature

vf moved +3.7 µV/K at tt once tm_fvs ran from the real tm_bias, and the drift was 1.4%. The sizes had been nulled against a bias current falling as T^-0.4, but the kit's self-cascode reference rises about 9% from 0 to 70 C. vf depends on the bias level by about 1.2 mV for each e-fold, because the diodes are in moderate inversion, so the current law enters the slope. The sizes were searched again against the measured law at each corner. M4 is split into instances of two finger widths at the same W/L, which trims the slope by the narrow-width term without touching the product rule. Splits of four, five and six narrow instances out of nine gave a worst drift over the three corners of 0.50%, 0.55% and 0.69%, so four were kept.

## Drift sweep landing in the zero state

A DC temperature sweep of the whole core gave vf near 0 at some points, and an operating point computed after a transient also fell into the zero state of the self-biased loops. The drift and mismatch benches now start the operating point from guesses near the running state, and each run fails when the IPTAT loop or an output carries no current. Per-temperature transients, each from a pd release, gave the same corrector-off curve within 2 µV at tt and were dropped because they took 5 minutes a corner.

## Timestep too small at pin edges and supply ramps

Transients stopped with 'timestep too small' at the pd edge and during the 1 ms supply ramp, at a different corner each time. The core runs on pA to nA currents, below ngspice's default absolute current tolerance of 1 pA, and the pin nodes had only gate charge. The benches now give every pin 50 fF of wire to the core, and the runs use abstol 1e-15, chgtol 1e-16, trtol 1 and a 1 TΩ shunt on every node. The shunt draws about 1 pA a node, which is below every figure read. First-order gear integration also cured the failures, but it made the wake bench at ss_cold take 12 minutes, so it was dropped. The 1 ms ramp of the startup bench stays the most fragile run: adding 3 to 10 fF of wiring inside the blocks made it fail once more at ff_hot, 70 C, before trtol 1 was added.

## Corrector too strong

The first cut of tm_curv gave 0.9 nA at 0 C and 1.6 nA at 70 C into MD2. That pulled the ends of vf down by 0.2 mV, four times the bow it was meant to remove, and the drift rose to 3.8% at ff_hot. Output gains of 0.2 and 0.08 still left 1.26% at ff_hot, because the high crossover comes early there. The gains are now 0.2 at the cold end and 0.02 at the hot end, set from the drift with the corrector off at all three corners.

## Crossovers that do not track over the corners

The high crossover is at 48 C at tt but 38 C at ff_hot, and at ss_cold IPTAT is already above IREF1 at 0 C, so there is no cold correction there. The ratio IPTAT/IREF1 moves by a different offset and slope at each corner, because tm_bias moves -9% and +7% while the pMOS loop moves -5% and +6%. A loop closer to weak inversion tracked better but had a loop gain of -3.1 dB. This is still open against the ±5 K target of the review. The hot-end gain is kept low so that the early crossover costs at most 0.3% at ff_hot.

## Corrector spread under mismatch

Under the kit's mismatch the ratio IPTAT/IREF1 at 25 C spreads from 0.68 to 1.59 over 30 samples, because IREF1 carries the 15% sigma of the tm_bias current and the IPTAT loop adds its own. In the outlying samples a comparator is on at 25 C, which shifts vf by up to 0.5 mV in those samples and gives up to 2.2% of drift. The mismatch row is met (4.46% of the mean against 5%), but two samples miss the 2% stretch row for drift.

## Kit models not loaded from a shared include

Moving the common lines of the core benches into `bench/setup.inc` stopped the decks from running by hand with 'unknown subckt sg13_lv_pmos', while the sign-off runs still passed because the tool supplies the models itself. ngspice does not load a `.lib` section from an included file. The `.lib` line of the models stays in each deck, and only the blocks, loads and options are shared.
