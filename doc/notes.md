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

## Uncorrected curve bowing down at ff and falling at ss

With the first-cut geometry the curve with the corrector off was convex at tt, a hump at ff_hot (−22 µV at both ends) and a falling line at ss_cold (−1.6 µV/K), so a corrector that only pulls the ends down could not help at every corner. A harness of tm_fvs and the real tm_bias was swept at the three corners, one geometry knob at a time, and each knob's effect on the slope and the curvature at each corner was read off a quadratic fit. Three attempts were recorded. Twice the length of the MD1 and MD2 stacks moved the slope by about −3 µV/K at every corner and left ff concave. M3 and M4 units 1.5 times longer halved the concavity at ff, but widened the slope gap between ss and tt. Wider fingers in MD2 (0.6 and 0.75 µm instead of 0.5 µm), shorter MD units and wider M3 fingers turned ff convex and closed the gap, and the M4 split and a 1.2 times longer M3 and M4 then nulled the slope. With the corrector off the slope is −0.11, +0.29 and +0.06 µV/K at tt, ss_cold and ff_hot, and every corner is convex. MD1 and MD2 were made four times larger in the same step, so the mismatch sigma fell from 4.5% to 3.6% of vf on 30 samples although vf fell from 14.3 to 13.0 mV.

## Operating point lost after the corrector was matched

Making the IPTAT loop's devices and the IREF1 copy four times larger left the drift bench with a transient operating point at ss_cold and 0 C and on 3 of 30 mismatch samples at tt. In one such run the pseudo-transient stopped with the start-up kick on and the loop at 2 nA. Each change converged alone. The failures came from the output strings of the comparators, whose inner nodes float at a few pA, so Newton's method had no grip on them. A 100 pA/V shunt for a first operating point did not help, because ngspice does not carry that solution into the sweep, and the tool refuses a deck that changes its own temperature. Each comparator now drives icorr through a single device, with a larger diode to keep the gain, and every corner and all 30 samples converge without the fallback. An output clamp of 0.3 nA on each end was tried and dropped for the same reason.

## Corrector gain doubled by single output devices

The single output devices, with their wider-fingered diodes, gave about twice the correction of the series strings they replaced at the same W/L ratio. The finger width of the diode and the string's inner nodes both changed in that step, and their shares were not separated. The drift at ff_hot rose to 0.77%, with 0.40 points of excess. The diodes were made twice as large again, for gains of 0.05 and 0.033.

## Two cores as one die

The drift bench compared a core with the corrector on against a second core with it off. Under mismatch they are two dies, so the excess of the corrector could not be read from them, and the second core's own guesses made the ss_cold operating point fall back on a transient. The bench now sweeps one core twice, with corr_en switched by alterparam and reset, and that fallback disappeared.

## Generator gate strap and vias in the drawn tm_fvs

The kit generator's `conn_gates 1` draws a Metal2 gate strap 0.15 µm from the source and drain via metal, which breaks M2.b, and on single-finger devices M1.b. Its source and drain Via1 on the 0.13 µm park devices sit 0.18 µm from the gate via, against the 0.22 µm of V1.b. The layout uses `conn_gates 0` with one gate stub a finger, turns the generator's source and drain vias off and puts its own Via1 on a Metal1 extension below the diffusion, which also meets the Metal1 minimum area on the 0.3 µm fingers. Metal2 stubs with Via1 and Via2 close together fell under the 0.144 µm² minimum area (M2.d), so every stub is at least 0.8 µm long.

## Rule check hanging on a garbled stream

In the test of corrupted files a changed byte gave an SREF a huge offset, and the grid search of the LU.b check ran for over ten minutes. Another gave an AREF thousands of rows in one place. The check now caps the grid cells of a shape, walks only filled cells, and stops with an error above 500 shapes in one 20 µm cell. It also reads the netlist that signoff hands it, so a stale GDS or a wrong top cell fails.

## Corrector ratio out of its start-up window at ff_hot

With the matched tm_bias, IREF1 fell by about 3.5% at ff against tt, and IPTAT/IREF1 after a pd release reached 1.273 at ff_hot and 70 C, above the 1.25 of startup_ptat and wake_ptat. The triode half of the IPTAT loop was made 2.2% narrower and the IPTAT copy of the high comparator 3% wider, which gives 1.2475 there. The low crossover at tt moved from 17 to 27 C in the same step, because the ratio rises faster at ff than at tt.

## icorr settling after 61 us at ff_hot and 0 C

The larger comparator diodes of the single-device outputs put enough gate area on their nodes that icorr took 61 µs to come within 2% of its final value at ff_hot and 0 C. The diodes are now 2 µm long and a few µm wide, and the worst wake figure is 46 µs, still set by icorr.

## Planted fault voided at ss_cold instead of caught

The fault with the IPTAT pair at half width drove the loop below the 10 nA that the stability bench took as the running state, so the bench stopped with an error and the fault counted as not caught. The bench's lower bound is now 3 nA, against the 25 to 40 nA of the running loop, and the fault now fails the stability row at tt and ss_cold.

## Block runs of the model too slow

Five extracted tm_fvs in one deck took 44 s a sweep. Each extracted tm_fvs (954 devices) takes about 3 s to parse, and its operating point needs gmin stepping, which grows steeply when instances share a deck. The model bench now runs one tm_fvs a deck, fed by a B source that follows the tm_bias current through `pwl(temper, ...)`, and all block runs take about 35 s a corner.

## Icarus 13 and string parameters

Passing a string parameter on from a parent parameter (`#(.PARAMS(P))`) stops elaboration with "Unable to bind variable" when the ports are connected by name to variables. The scripts pass the parameter file as a literal through a macro (`-DMODEL_PARAMS=...`). A `case` on string values stops vvp with "%cmp/u operand width mismatch", so the model compares strings with if and else. `$isunknown` returns 1 on a concatenation of known bits, so the reset test checks pd, en and ready one at a time.

## Slow model in vvp

Recomputing every law on each 10 ns step took 9 s for the model's sweeps. The laws are now cached at each change of a pin, the temperature or the supply, and the outputs step only while they settle, which takes under 1 s.

## Wake law 76% late at ff_hot and 0 C

A fit of ln|error| over 10 to 0.25 bands took its time constant from the slow corrector tail of vf and clamped a negative dead time to zero. It predicted 44 µs against the transistors' 25 µs. The fit span now ends at 0.7 band, and the worst error over the corners is 0.37%. The span was chosen after looking at these records, and a span that ends at 0.5 band gave 20% there, so a design change that lifts the tail above the band will show in model_wake.

## Raw files of the model bench

ngspice writes its raw files in its working directory, so the first run put a raw file at the project root. Each deck of the model bench now runs in its own folder. ngspice also writes a `let` vector that holds a current as `i(NAME)`, a voltage-source sweep scale as `v(v-sweep)` and an operating point without a scale, so the fit looks up `i(NAME)` too and selects those plots by index.

## Planted model fault too weak

`xout_low` of tm_curv drawn ten times too wide saturates against its comparator diode, so icorr rises only 3.5 to 11 times and the model's drift stays under 1% (0.55, 0.48 and 0.78% at tt, ss_cold and ff_hot). The planted slip is the device's length instead (1 µm for 10 µm), which gives 1.84% at ff_hot.

## False failures of the sequencer bench after short dips in sample

The testbench looked at sample only at falling clk edges. A pulse of 0.3 or 0.4 cycles between two looks could still be caught by the synchroniser, and the bench then reported "pd still low" or "ready still low". It now counts every edge of sample. A rise of en at a pd release right after a dip was read as a drop, so the drop check now applies only while the core already runs.

## Metal3 spacing error at the edge of the routed tm_seq

One Metal3 spacing violation between VDD and clk at the die edge was left by the router, and routing took 85 s. With the default CORE_MARGIN of 17.5 µm the supply ring's via stacks start 1 µm from the edge pins. CORE_MARGIN = 20 gives no violation and routing takes about 30 s.

## Density markers on the routed tm_seq

The kit's KLayout deck gave 15 markers on the final GDS, all of them global density or coverage rules, which judge a whole chip after its fill. The flow's violation count leaves those categories out and prints their number, and the exclusion is listed in the pending list.

## Plot script and its tools

A Tcl read pipe whose output goes to a file is refused ("standard output was redirected"), so the plot script opens the pipe with `2>@1` and copies what it reads to the log. gnuplot 6.0 drew a linked right axis with no tic labels for a span of 0.3%, so the script sets the step itself, and the terminal is `noenhanced` so that underscores stay underscores. The supply bench wrote no raw file, so it now writes `supply.raw`. The pictures are drawn in `build/plot/doc` and copied into `doc/plots` only when all of them succeed, because an early version left a partial set behind after a missing input.

## Model wake deck stopped by its power-down point at sf_cold

At sf_cold and 0 C the model bench stopped at the wake deck with "Transient op started", which the bench takes as a failed run. The deck first computes the operating point of the core with pd asserted. There every supply path is off, and the inner nodes of the series strings of the extracted tm_fvs float at voltages set only by leakage, so ngspice found that point only through its transient operating point. That point is the start of the wake transient and is not a point of a sweep, so the deck now echoes a marker line before it, and the transient fallback is accepted after that line and nowhere else (tcltest model-4.x). ngspice writes its notes to stderr and the echo to stdout, which was block-buffered into the log, so the marker came out after the note it was meant to precede. The deck now runs under `stdbuf -oL`, which keeps both streams in order.

## Model wake law late at 0 C at sf_cold and fs_hot

With the parameters of the two new corners, model_wake gives 10.8% at sf_cold and 11.7% at fs_hot against the row's 10%, both at 0 C, where the model settles at 31.1 and 29.1 µs against the transistors' 28.1 and 26.1 µs. At 70 C the two agree within 1.5%. At 0 C vf stays near zero for 17 to 21 µs, jumps to about 70% of its final value within 1 µs, overshoots by 1.5 bands, falls to −0.5 band and then comes back to 0.90 band (sf_cold) and 0.94 band (fs_hot) about 4 µs after it first entered the band. The transistors' figure is the last entry into the band, just before that return, while the model's single time constant, fitted over 10 to 0.7 bands, includes the return and lands after it. The same records fitted over 10 to 1.0 bands agree within 0.2%, but a fit that ends at the band reproduces the record's own band entry, which would make the row compare the record with itself, so the fit span was not changed. The row stays open in `signoff/pending`; the wake law from block runs belongs to the model's rewrite.

## Hump at ff from diodes leaving saturation

During the re-null of tm_fvs for five corners, a diode unit of higher W/L left a hump at ff_hot: the curve with the corrector off bent down at the hot end. At ff and 70 C the diodes' voltage fell near 0.15 V, which lowers the gates of M1 and M2 and with them their source-drain voltage against the M3 and M4 diodes, so the pair left saturation by a temperature-dependent amount. MD1, MD2 and the tail line now share a 5/3 unit of low W/L, which keeps the diodes near 0.19 V at ff and 70 C. The bend shrank but did not go: with the corrector off the curve is still concave at every corner, with the most bow at ff_hot (32 µV above the chord of its ends, make plot). A corrector that only pulls the ends down cannot mend a concave curve, and with its gains bounded it does not try; the drift is met at every corner without it.

## Feed copies the largest flicker source

Once the pair was enlarged for the noise row, the noise split at ff_hot showed the feed copies into MD1 and MD2 as the largest single source, because a copy's flicker noise moves the feed ratio and so vf. The copies were rebuilt as strings of six 1.8/8 pMOS (86 µm² a string), which run at about 0.15 V overdrive. A first try with four times the copies' gate area slowed the wake to 40.5 µs at the worst corner, because the copy line's gate charge comes from tm_bias's output; the six-unit strings were the size kept.

## Per-device noise with the kit's compact models

The first split of the noise bench gave device totals that did not add up to the integrated noise of vf. The kit's MOS models are compiled Verilog-A loaded through OSDI, and ngspice 45 fills the total vector of an OSDI device in the .noise summary with another device's figure. `meas/noise.tcl` now sums each device from its own noise sources (the vectors that extend its name), never reads a device's total, and fails when the devices' sum misses the integrated total by more than 5%.

## Wake fit of a record that starts near its final value

At sf_cold the model's wake fit stopped with "it starts within 10% of its final value, so there is no wake to fit", because the woken core's vf passed through its final value early and then settled. A record like that still has a settling time. The fit now moves such a start onto the fitted line at 10 bands, on the side of the fitted span, so the law leaves and re-enters the band as the record does (tcltest model-1.9 to model-1.13).

## Layout: tie rows, spacing and minimum areas

The first dense redraw broke several of the kit's rules, each fixed in `layout/tm_fvs.tcl`: the pair's well had no tie row near enough to every pMOS (LU.a), so a tie strip now runs below a row whenever the last lies more than the tie pitch below it; the tie implant came within 0.3 µm of gates (pSD.i, pSD.j), so tie strips keep their own gap from the rows; Metal3 tracks next to the plate and short pads fell under the Metal3 spacing and minimum area, so the plate's pad is widened to its minimum area; and dummy rows shorter than their array by a fraction of a unit left gaps, so each dummy row is filled up to the width of the widest row.

## vfp loaded by the gate heads of M4

M4 has 62 gate fingers against 21 in M3, because its narrow fingers set most of vf. With the generator's full-length gate contact heads, vfp carried about twice the wiring capacitance of vfn. The heads now cover about 0.5 µm of each finger, and a poly plate over field on vfn, below the pair's well, evens the two loads; vf_wire_mismatch is 0.0067 against the 0.10 of its row.

## IPTAT line too slow with 2u/8u units

With the ratio devices of tm_curv four times larger, the IPTAT line's gate area held it at 1% of its final current until 52 µs after a pd release at ff_hot and 0 C, and icorr, the small difference of IPTAT and IREF1, needs IPTAT settled to about 0.1%. Every device on the line is now built of 1u/4u units, and the line is there after 24 µs; icorr settles within 5.5 µs at every corner.

## Corrector gains bounded

On 100 dies at ff_hot the corrector added up to 0.63 points of drift, because IPTAT/IREF1 spreads by about 8% sigma between dies and the crossovers moved by tens of kelvin. Building IREF1 and IREF2 from devices of the IPTAT loop would remove tm_bias from the ratio, but not the loop's own spread. The output devices are now single 0.15u/10u devices on wide diodes, which keep icorr to a few pA on the nominal die and about 0.2 nA with a comparator fully on, and the curvature is left to tm_fvs. The worst excess over 30 dies at ff_hot is 0.020 points.

## Planted model fault after the gains were bounded

With bounded gains, the planted fault of the low output device of tm_curv drawn at 1 µm instead of 10 µm no longer described the circuit, because the output had become a single 0.15u/10u device. The patch now draws that device as one 5.75u/0.5u finger of its comparator diode, so the cold end mirrors about a quarter of the comparator current into MD2. It fails model_drift with 1.44% at tt and 2.07% at ff_hot.

## Sequencer bench reading its reference before it settled

With the parameters of sf_cold, the logic bench failed at 1.2 MHz and 70 C with "iout0 is 0.004 nA with its enable low" at 9.2 µs, before the first sample. The bench takes each output's final value from a second model that it wakes once at 1 µs, and it began its checks at 9.2 µs, while that reference was still inside its dead time (8.8 µs for the outputs at sf_cold and 70 C) and gave its power-down value of 4 pA. The off check compared the core's 4 pA of power-down leakage against 1% of that, which no earlier corner's law had exposed, because their dead times ended before 8.2 µs. The bench now lets the reference settle for 300 µs, checks its values, and only then releases reset and starts its checks, with 100 µs of idle before the first sample. The planted fault seq_count_short was run again after the change.

## Drift picture losing a corner from its legend

With five corners, the legend of `doc/plots/drift.png` (two rows of on and off entries) ran wider than the plot: fs_hot fell off its right edge and the tt entries overlapped the y-axis labels. The legend is now four rows in a smaller font, in the empty space below the curves, and the picture was drawn again from the same runs (`make plot REUSE=--reuse`).
