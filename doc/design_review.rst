Design review
=============

The plan was reviewed before any sizing by readers who had no part in it. They
worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, loads, sequences, run time) and reported only
faults they could show with a failing case. A second review of the plan added
cases R-1 and R-2. The table keeps each fault that held, what was changed and
the bench or run that covers it now.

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
