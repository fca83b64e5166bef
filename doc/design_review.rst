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
no simulation (RV-8 to RV-12). The table keeps each fault that held, what was
changed and the bench or run that covers it now.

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
     - The sequencer must state its clk range and count at least 50 us at the
       fastest clk, checked in microseconds by its bench. Not built yet.
     - pending (sequencer)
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
       and the curve convex at all three corners.
     - row ``corrector_excess`` at every corner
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
     - The stacks of tm_bias are re-sized for 0.1 V of margin. The tightest
       margins are listed in the error budget.
     - ``make crossings`` at slow and cold, error budget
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
     - The uncorrected curve is convex at all three corners, and each end's
       gain is set at ff, where that end bows least.
     - drift with the corrector off at each corner (``drift_off_pct``), row
       ``corrector_excess``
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
