Design review
=============

The plan was reviewed before any sizing by readers who had no part in it. They
worked concrete cases through it (headroom, range, stability and start-up at
the worst corner, loads, sequences, run time) by reading the specification,
the plan, the locked rows and the kit's model cards and by calculation, with no
simulation, and reported only faults they could show with a failing case. A
second reading of the plan added cases R-1 and R-2. The first cut was then read
device by device and run bench by bench at the three corners and on 30 and 100
mismatch samples (RV-1 to RV-7), and the revised plan was read once more, with
no simulation (RV-8 to RV-12). The core with tm_fvs drawn was then run at the
skewed corners, on 100 drift samples at ss_cold and ff_hot, with a .noise run
and with rail and pd pulses (RV-13 to RV-20), and the plan that followed was
read once more with no simulation (RV-21 to RV-25). The table keeps each fault
that held, what was changed and the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - IPTAT taken from a second nMOS self-cascode cell goes as mobility times
       VT squared, like IREF from tm_bias, so IPTAT/IREF stays near 1.00 from
       0 to 70 C and the comparators fire everywhere or nowhere.
     - high
     - IPTAT comes from a pMOS self-cascode loop in tm_curv against the nMOS
       IREF of tm_bias, so the ratio rises over the range.
     - ``bench/curv.sp`` (ratio at each corner), drift bench with the
       corrector on and off
   * - DR-2
     - On a pd release with corr_en high the IPTAT loop stays in its zero
       state, the low comparator passes all of IREF1 and vf falls by 8 to
       18 mV. Only tm_bias had a start-up.
     - high
     - The IPTAT loop has its own start-up and power-down.
     - rows ``startup_ptat`` and ``wake_ptat``, wake row
   * - DR-3
     - One nMOS pair at two lengths with the logarithm at zero gives 26 mV at
       +28.6 uV/K, monotonic, which a corrector that only pulls the ends down
       cannot mend.
     - high
     - The geometric terms are chosen so that their temperature coefficients
       cancel while their values add, with every nMOS diode at a current
       density that keeps VDS above 5 VT. The sizes came from a search over
       the real circuit at the three corners.
     - drift row at every corner, device tables
   * - DR-4
     - The wake chain of tm_fvs at ss_cold and 0 C adds up to 57 to 62 us
       before tm_bias has started.
     - high
     - M3 and M4 take I1 and I2 straight from the pair, the diodes run at
       2 Ibias and the tail at 4 Ibias, and tm_bias gives a self-ending
       release boost.
     - wake row at 0 and 70 C on every corner
   * - DR-5
     - At 0 C the comparator difference is 0.2 to 0.5 nA, too small for the
       needed correction and slow to settle.
     - medium
     - Comparators near 50 nA and an output mirror with gain.
     - ``bench/curv.sp`` end currents, wake row
   * - DR-6
     - Crossovers and correction size do not track vf over the corners.
     - high
     - Drift budget in uV at the lowest corner vf with a line for the
       corrector's corner error. The crossovers are not yet held within 5 K
       (48 C at tt, 38 C at ff_hot, no low crossover at ss_cold), so the hot
       gain is kept at 0.02 and the drift row is met at every corner.
     - drift row at ss_cold and ff_hot, ``bench/curv.sp`` crossovers
   * - DR-7
     - The sequencer raised ready with the enables, while iout was still 0.
     - medium
     - Enables rise with the pd release and ready follows a count that covers
       vf and iout settling. The sequencer is not built yet.
     - wake bench applies the pins in that order; logic bench pending
   * - DR-8
     - With 250 um2 devices the mismatch sigma is 94% of the row and about
       29% of 30-sample seed sets read above it.
     - high
     - Larger devices, a target of 0.55 mV, every size-effect device built of
       at least eight instances at L of 0.5 um or more. The 30 samples give
       0.63 mV (4.46% of the mean), above the target and inside the row.
     - ``mismatch_sigma`` row (30 samples)
   * - DR-9
     - At ss_cold and 1.1 V the pair stack and the tm_bias loop needed 1.10 V.
     - medium
     - The tail has its own weak-inversion gate line, and the tm_bias loop
       runs in weak or moderate inversion.
     - supply row at ss_cold
   * - R-1
     - With the rail steady, a pd release that leaves the IPTAT loop at zero
       passes the wake row, because each signal settles to its own end value,
       and startup_ptat tests only supply ramps.
     - high
     - The wake bench takes its finals from a second core started by a supply
       ramp, and the ratio IPTAT/IREF1 is also checked after a pd release on
       a steady rail.
     - row ``wake_ptat`` of the project's configuration, wake row
   * - R-2
     - The sequencer counts settling in clk cycles but no clk frequency is
       given, so ready can rise before the core has settled.
     - high
     - tm_seq states its clk range (0.8 to 1.2 MHz) and counts 64 cycles,
       53.3 us at the fastest clk; its bench checks ready in microseconds
       against the slowest committed wake law of the model.
     - row ``logic``; planted fault ``seq_count_short``
   * - RV-1
     - Under mismatch IPTAT/IREF1 at 25 C spread 0.68 to 1.59, the low
       comparator stayed on over the whole range on some dies, and 7 of 30
       samples drifted more than 1%.
     - high
     - The ratio is built from devices four times larger (IPTAT loop mirror,
       pMOS diode and comparator source, the IREF1 copy), tm_bias is matched
       (RV-4), and the gains are set where each end bows least.
     - row ``drift_samples`` (30 samples at tt), stretch row
       ``drift_mismatch``, ``make mismatch``
   * - RV-2
     - At ss_cold the operating point fell back on a transient and one sweep
       point sat 110 to 140 uV high, which set the printed drift.
     - high
     - The drift bench sweeps one core, and ``meas/drift.tcl`` fails a run
       whose log shows the transient fallback or whose curve has a point more
       than 0.1% of the 25 C value off the line through its neighbours.
     - drift bench at every corner and sample; tcltest cases drift-5.x
   * - RV-3
     - The corrector added drift at ss_cold and ff_hot, because the
       uncorrected curve was a hump at ff_hot and falling at ss_cold.
     - high
     - tm_fvs was re-sized so that the slope with the corrector off is nulled
       at every corner. The curve was convex at three corners then; after
       the re-null for five corners it is concave at each (6 to 32 µV of
       bow), and the corrector's gains are bounded so that it cannot add
       more than 0.05 points (RV-21).
     - rows ``corrector_excess`` at every corner and
       ``corrector_excess_samples``
   * - RV-4
     - tm_bias set its current with 1 um2 units, so one output spread 13% (1
       sigma) and no row saw it.
     - high
     - The current-setting devices of tm_bias and the mirror of tm_mirror are
       larger, and the start-up and boost charge the larger lines.
     - row ``outputs_mismatch`` (30 samples at tt)
   * - RV-5
     - A dead core passed the active, pd and supply rows.
     - medium
     - The three benches check vf and one output against their running values
       and fail otherwise. The supply sweep starts from the running-state
       guesses.
     - active, pd and supply benches
   * - RV-6
     - Two devices of tm_curv had L = 13.1 um, outside the model's range.
     - low
     - They are four series units each.
     - tcltest ``netlists.test``, which reads every netlist in ``cir/``
   * - RV-7
     - The output cascode of tm_bias had 61 mV of saturation margin at
       ss_cold, 1.1 V and 0 C.
     - medium
     - The stacks of tm_bias were re-sized; the output cascode xcf still has
       44 mV at ss_cold, 1.1 V and 0 C (6.1 VT, about 0.2% of current
       error), against 0.1 V. Open until tm_bias is drawn. The tightest
       margins at ss_cold and sf_cold are listed in the error budget.
     - ``signoff/pending`` item ``rv7-margin``, error budget, ``make
       crossings`` at slow and cold
   * - RV-8
     - A model that took vf with the corrector off from the whole core would
       test only the correction term.
     - high
     - The model composes block runs at the corner being judged: tm_bias
       alone for the bias laws, tm_fvs alone (extracted) swept in temperature
       and in feed current with two injections into MD2 for eta and I_MD2,
       tm_curv alone for icorr, and tm_bias and tm_fvs alone across the rail.
       The whole core is run only as the reference and for the wake law.
     - rows ``model``, ``model_supply`` and ``model_drift`` at every corner;
       planted fault ``curv_low_output_length`` (fails ``model_drift`` at
       ff_hot); tcltest ``model.test``
   * - RV-9
     - A 3% row on the ratio needs tm_bias near 2%, which does not fit the
       wake row.
     - high
     - No ratio row. The ratio's sigma is recorded with the mismatch runs,
       tm_bias is sized for the outputs' 5% and the wake row is kept at 0 and
       70 C on every corner.
     - ``make mismatch`` (ratio sigma), rows ``outputs_mismatch`` and ``wake``
   * - RV-10
     - The excess as on minus off is negative where the corrector helps, and
       the bench's two cores were two dies.
     - high
     - One core swept twice in one run, corr_en switched by alterparam and
       reset, and the figure max(0, on - off).
     - row ``corrector_excess``; tcltest cases drift-6.x
   * - RV-11
     - At ff_hot any hot-end pull-down counted in full as excess.
     - high
     - The gains are bounded (end currents at most 10 pA on the nominal die),
       so a hot-end pull-down stays below the excess row at every corner and
       on 30 dies at ff_hot. The uncorrected curve is concave at every corner,
       which a pull-down cannot mend; the drift is met without it.
     - drift with the corrector off at each corner (``drift_off_pct``), rows
       ``corrector_excess`` and ``corrector_excess_samples``
   * - RV-12
     - The logic row ran at one end of the clk range against the model's tt
       wake law, and the wake law was never checked against the transistors.
     - high
     - The logic bench runs tm_seq at 0.8 and 1.2 MHz around the model with
       the law that settles latest over the committed corners, at 0 and 70
       C, and checks that ready follows the pd release by at least 50 µs
       plus the two synchroniser cycles at 1.2 MHz. The model bench prints
       the model's settling time beside the transistors' at every corner,
       and runs the committed parameters against the fresh fit.
     - rows ``logic``, ``model_wake`` and ``model_params``; planted fault
       ``seq_count_short`` (fails ``logic``)
   * - RV-13
     - Drift at the fs skew reached 0.984 to 0.988% with the corrector on,
       and 5 of 10 dies at fs exceeded 1%: the slope null balanced nMOS
       against pMOS size terms that ss and ff move together.
     - high
     - The lock runs five corners. M1 and M2 are built from one 6/8 unit,
       MD1 and MD2 from one 5/3 unit, and the slope is nulled against the
       real bias law at all five corners (0.163 to 0.293% with the corrector
       on).
     - row ``drift`` at five corners in ``core`` and ``fvs``; ``make
       mismatch`` (100 drift samples at each corner)
   * - RV-14
     - The rail moved vf by 1.024% at fs, 1.1 V, 70 C, because M1 and M2 had
       their bulk on vdd.
     - high
     - M1 and M2 sit in their own n-well on their common source vs, with
       their dummies tied to vs in the schematic; 0.030 to 0.052% across the
       rail.
     - row ``supply`` at five corners; LVS of ``fvs``, which matches the
       dummies of the schematic
   * - RV-15
     - On real dies at ff_hot the corrector added up to 0.63 points and 2 of
       100 dies drifted past 1%, while its excess was judged on the nominal
       die only.
     - high
     - The gains are bounded and the curvature is left to tm_fvs; the excess
       is judged on 30 dies at tt and ff_hot, and 100 drift samples a corner
       are recorded.
     - rows ``corrector_excess_samples`` and ``drift_samples`` at tt and
       ff_hot; ``make mismatch`` (``doc/mismatch.md``)
   * - RV-16
     - The noise of vf was never budgeted (0.084% of vf at tt from 0.1 Hz
       to 1 kHz).
     - high
     - A .noise bench of the whole core at its running point, a noise line
       split by device in the error budget, and the pair and the feed copies
       sized for flicker.
     - row ``noise`` at five corners (``bench/noise.sp``); error budget
   * - RV-17
     - The model is a table of block runs and its wake law is fitted to the
       whole-core wake that model_wake compares it with.
     - medium
     - Open: the model written as its equations, with a wake law from block
       runs, belongs to a later stage.
     - ``signoff/pending`` items ``model-equations`` and
       ``core:spec:model_wake``
   * - RV-18
     - tm_fvs had 7% gate density, and its wiring loaded vfp with 539 fF
       against 345 fF on vfn.
     - medium
     - tm_fvs is redrawn in folded arrays with dummy rings, vfp and vfn are
       routed side by side on the same layers, and the gate area split is
       recorded in the error budget.
     - rows ``gate_density`` and ``vf_wire_mismatch`` of ``fvs``; row
       ``mismatch_sigma``; ``signoff/pending`` item ``fvs-area-goal``
   * - RV-19
     - A user can break vf at its pins unawares, and the outputs' compliance
       was never characterised.
     - medium
     - The datasheet (Wake-up) states vf's swing during wake, read from the
       wake row's records at 0 and 70 C. Open: the load limits, the swing
       after a pd pulse and a compliance bench.
     - row ``wake`` (its records); ``signoff/pending`` item ``pin-limits``
   * - RV-20
     - On a fresh clone ``make all`` failed without a GDS of tm_fvs, and
       ``make layout`` rewrote the committed picture.
     - medium
     - The GDS is a file target that ``make all`` and ``make check`` build;
       only ``make picture`` writes the committed picture.
     - ``make all`` and ``make check`` on a clean clone (``.ci/run``)
   * - RV-21
     - A ratio IPTAT/IREF1 within 2% sigma cannot be reached while IREF1
       copies tm_bias, and 2% is ±8 K, not ±5 K.
     - high
     - The 2% target is dropped; the gains are bounded (end currents at most
       10 pA on the nominal die) and the curvature is left to tm_fvs. The
       crossovers stay outside ±5 K.
     - rows ``corrector_excess_samples`` and ``drift_samples`` at tt and
       ff_hot; ``signoff/pending`` item ``crossovers``
   * - RV-22
     - The drift budget assumed 12 mV while ff_hot gave 8.4 mV, and the
       bias law had no line of its own.
     - high
     - vf is 13.94 mV at ff_hot and 19.58 mV at ss_cold; the budget is in
       µV at ff_hot with a bias-law line, and vf's feed sensitivity fell to
       0.22 to 0.26 mV per e-fold at 25 C.
     - row ``drift`` at five corners; error budget
   * - RV-23
     - The noise row could not be met at ff_hot with a larger pair alone.
     - high
     - Noise budget split by device, both halves and the copies sized, vf at
       ff_hot raised to 13.9 mV; 0.092% there.
     - row ``noise`` at five corners
   * - RV-24
     - Wake at ff_hot and 0 C had 4 µs of margin, set by icorr.
     - high
     - The IPTAT line is built of 1u/4u units; icorr settles within 5.5 µs,
       and the worst wake is 36.8 µs at sf_cold, 70 C (26% margin). The
       node-by-node budget at ff_hot, 0 C is in the error budget.
     - row ``wake`` at five corners, at 0 and 70 C;
       ``meas/wake_nodes.tcl``
   * - RV-25
     - The product rule leaves a PTAT residual ηn·VT·Λ·(1 − r), which a pair
       from one unit does not remove.
     - medium
     - MD1 and MD2 share one unit, so Λ = 0; r is read from the device
       tables at five corners and recorded in the error budget.
     - row ``drift`` at five corners; ``doc/devices.md``
