==========================
Hanvoc design review table
==========================

The plan was reviewed before design, and a second reading of the plan found
two more cases (S1, S2). A review of the first cut found L1 to L9 and R12 to
R21; of those, only L4 and L6 have been acted on so far and are in the table,
the rest wait for the second cut. The table below lists every finding with its failing case, its
severity, the fix and the test or run that covers it. A finding whose part is
not built yet names that part and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_1p08V_m40C the V2I input device has almost no gate drive at
       0.2 V, so the tails get nothing, and near 1.0 V it enters triode.
     - blocks the design
     - The vtune device drains to VDD. The vref-side current is subtracted
       from a fixed PMOS current, so I_tail runs from a floor to a ceiling
       both set by ibias mirrors (1 and 4 units of 25 uA).
     - ``tune`` at both tuning ends at every corner. The frequency
       measurement fails on fewer than ten cycles
       (``test_frequency_needs_ten_cycles``).
   * - R2
     - An opened replica load at the full tail current asks M2 for less
       than nothing.
     - blocks the design
     - Closed load at I_tail/2 and opened loads on either side of it. They
       are now at 9/16 and 7/16 of I_tail (design note 2.2).
     - ``replica`` prints the heavier opened load's M2 current
       (``i2_open_ua``) at both tuning ends.
   * - R3
     - The closed replica load had no defined current and the amplifier
       railed va.
     - blocks the design
     - The closed load has its own sink from the itail mirror.
     - ``replica`` operating point at every corner (``cm_error_mv``).
   * - R4
     - vb2 fixed let the stage output rise 80 mV at the top of the tuning
       range and put M1 in triode.
     - breaks tune_high
     - A slow second loop drives vb2 so that the closed output sits at vcm.
     - ``replica.cm_pm_deg`` (row ``replica_cm_stability``) and
       ``replica.cm_error_mv`` at both tuning ends.
   * - R5
     - The frequency spread left out temperature and the inductive term.
     - breaks tune_low and tune_high
     - Both tuning ends from ibias mirrors. The buffers, divider and logic
       follow 1.3 GHz to 5.0 GHz.
     - ``tune`` rows at every corner. ``chip.div_ratio`` at both tuning ends
       of the fast corner is not run yet (the chip bench runs at 0.6 V).
   * - R6
     - Stage gain near 1.1 at 110 C.
     - weakens swing and start-up
     - Pair sized for gain margin (w=32u l=0.13u), its capacitance carried in
       the frequency figures.
     - ``tune.swing_mv`` and ``startup.t_full_ns`` at slow_1p08V_110C.
   * - R7
     - The RLC load has an equal-gain twin mode on the inductive side.
     - can break startup_mode
     - A loss resistor between the two x nodes of each stage (no DC
       current), a sized kick at enable, and a mode check on the sign and
       size of the stage-to-stage phase step.
     - ``startup.mode_ok`` at every corner and ten mismatch samples. The
       loop-gain run that shows the twin has no solution is not built yet
       (pending).
   * - R8
     - test_en low froze the clk_div domain with its gate high.
     - breaks the test procedure
     - The clk_div domain is cleared while test_en is low and released
       through two flops; win is sampled at the start of each window.
     - The logic bench with test_en dropped and win changed in mid-window is
       not built yet (pending).
   * - R9
     - Each load was budgeted below the current that keeps M2 and M3 on.
     - breaks the current row
     - I_X at 0.375 I_tail from the replica's vbx diode, I2 set by the swing
       loop.
     - ``current.idd_ma`` and ``replica.i2_open_ua``.
   * - R10
     - A resistor tail made the divider current follow the clock common
       mode.
     - weakens the current margin
     - NMOS latch tails mirrored from nbias.
     - ``chip.div_ratio`` at every corner and ``current.idd_ma``.
   * - R11
     - The tuning-noise budget was 2 dB optimistic.
     - weakens the stretch row
     - 12 nV/sqrt(Hz) for the whole tuning path. The first V2I gives 79
       nV/sqrt(Hz) at 1 MHz (block bench ``v2i_smoke``, typical), mostly
       flicker noise of the itail diode and the pbias mirrors.
     - The noise bench is not built yet (pending).
   * - S1
     - At power-up va = 0, every load is off, the replica outputs sit at
       ground and the swing loop holds va there.
     - blocks the design
     - PMOS clamp from VDD to va gated by the closed replica output (design
       note 3).
     - ``powerup`` (supply ramp from 0 V, no initial conditions) at every
       corner, row ``powerup_settles``.
   * - S2
     - At ss, -40 C and 1.08 V, M2 needs a gate below ground when its
       overdrive alone makes the swing resistance.
     - blocks the design
     - M2 is degenerated with an rppd resistor, so part of the resistance is
       linear and M2 runs at a smaller overdrive.
     - ``replica.vb2_min_v`` at every corner, row ``vb2_headroom``
       (0.1 V or more).
   * - L4
     - en low did not stop a running ring: the stage 1 PMOS short was too
       weak, and after a supply ramp with en low the ring already ran.
     - breaks the enable function
     - Stage 1's pair is opened from its tail by a run switch, a hold pair
       carries the tail current to both outputs, and the PMOS short stays
       (design note 4.2).
     - ``startup.hold_mv`` (stage 4 peak to peak while held, after a supply
       ramp) at every corner and ten samples. One by-hand run at
       slow_1p08V_m40C stopped a running ring and started it again (design
       note 4.2); the bench that does this at every corner is not built yet.
   * - L6
     - Benches depended on the whole chip's operating point, and the
       uncrossed-ring fault errored instead of failing.
     - breaks runs and the planted fault
     - The startup bench starts from a supply ramp with no operating point
       and enables the ring once the bias has settled (design note 4.3).
       The tune, supply, duty, current and chip benches still start from an
       operating point.
     - ``startup`` at every corner and ten samples, with ``vref_error_mv``
       and ``cm_error_mv`` printed at enable; the planted fault
       ``ring_uncrossed`` failing ``startup_mode`` by its figure.
