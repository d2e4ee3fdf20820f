=====================
Hanvoc bench run time
=====================

The times below were read from the run folders of one ``bash .ci/run`` on a
clean clone on 2026-12-23 (8 cores, eight ngspice runs at a time, one thread
each). Each is the time of one ngspice run of the bench at one corner, from
its deck being written to its last file, so it includes the waits of a loaded
machine. The estimates are those of the plan.

.. list-table::
   :header-rows: 1

   * - bench
     - one run
     - runs in CI
     - core-minutes
     - plan estimate
   * - tune (two 24 ns runs)
     - 1.0 to 1.3 min
     - 4 corners and 10 samples
     - 16
     - 1 min
   * - startup (30 ns)
     - 0.8 min
     - 4 corners and 10 samples
     - 8 and more
     - 1 min
   * - supply (nine 16 ns runs)
     - 3.4 to 4.2 min
     - 4 corners
     - 15
     - 1 min
   * - duty (two 20 ns runs)
     - 1.0 min
     - 4 corners and 20 samples
     - 19 and more
     - 1 min
   * - current (30 ns, logic on transistors)
     - 11.2 min
     - typical only
     - 11
     - 5 min
   * - chip (430 ns, logic under d_cosim)
     - 6.4 to 12.9 min, and past the 20 min limit at slow_1p08V_m40C
     - 4 corners
     - 48
     - 5 min
   * - replica, powerup
     - under 0.2 min
     - 4 corners
     - 1
     - not planned

The whole ``.ci/run`` took longer than the 30 minutes aimed at: the sign-off
spent 27 minutes on the rows and several more on the planted fault, whose
mismatch samples run into the 5 minute limit (design note 6.4). The chip and
current benches are the long ones. The chip bench cannot be shortened much,
because the logic discards its first window and the first code appears after
about 420 ns. Runs that hang on a failed operating point cost their full time
limit. Neither bench has been shortened or split yet.
