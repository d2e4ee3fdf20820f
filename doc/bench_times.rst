=====================
Hanvoc bench run time
=====================

The times below were read from the run folders of one ``bash .ci/run`` on a
clean clone of commit 9e2e02d on 2026-12-23 (8 cores, eight ngspice runs at a
time, one thread each). Each is the time of one ngspice run of the bench at
one corner, from its deck being written to its last file, so it includes the
waits of a loaded machine. The estimates are those of the plan. The
sign-off runs a row that has mismatch samples on the typical samples only,
so the startup and duty benches ran no other corner there.

.. list-table::
   :header-rows: 1

   * - bench
     - one run
     - runs in CI
     - core-minutes
     - plan estimate
   * - tune (two 24 ns runs)
     - 1.1 to 1.6 min
     - 4 corners and 10 samples
     - 18
     - 1 min
   * - startup (20 us power-up, ring held, then 30 ns)
     - 0.5 to 0.7 min
     - 10 samples
     - 6
     - 1 min
   * - startup, planted fault ring_uncrossed
     - 0.4 to 0.5 min
     - 10 samples
     - 4
     - 1 min
   * - supply (nine 16 ns runs)
     - 3.7 to 5.0 min
     - 4 corners
     - 16
     - 1 min
   * - duty (two 20 ns runs)
     - 1.0 to 1.1 min
     - 20 samples
     - 21
     - 1 min
   * - current (30 ns, logic on transistors)
     - 11.7 min
     - typical only
     - 12
     - 5 min
   * - chip (430 ns, logic under d_cosim)
     - 6.5 to 13.2 min (13.2 at fast_1p32V_m40C)
     - 4 corners
     - 35
     - 5 min
   * - replica, powerup
     - 0.1 min, 1.5 min for replica at slow_1p08V_m40C
     - 4 corners each
     - 2
     - not planned

The whole ``.ci/run`` took 22 minutes (1317 s), inside the 30 minutes aimed
at; the sign-off spent 21 minutes on the rows and 54 s on the planted fault.
The chip and current benches set the length. The chip bench cannot be
shortened much, because the logic discards its first window and the first
code appears after about 420 ns.

Since that run, ``make startup-corners`` runs the startup bench once at each
of the three other corners in CI, one after another (0.5 to 1 min each by
hand), as a stand-in for the corners that the sign-off does not run.

A second ``.ci/run`` on a clean clone of commit d3303a3 (the same circuit and
benches) ran every bench 35 % to 50 % slower (chip 10.6 to 19.2 min, current
17.8 min, supply 4.6 to 5.0 min) and ended SIGNOFF FAIL in 33.5 minutes:
the chip run at fast_1p32V_m40C passed its 20 minute time-out and all four
supply runs their 5 minute one. Two changes followed. The supply and chip
decks print at 10 ps and 20 ps instead of 2 ps and 5 ps, which lets the
truncation error set the time step: by ``signoff sim``, supply took 1.5 to
1.8 min at typ_1p20V_25C and slow_1p08V_110C with the same figures to
0.4 %, and chip 10.1 min at typ_1p20V_25C and 13.9 min at fast_1p32V_m40C
with the same code. The chip and current benches now have the 30 minute
time-out that signoff allows.

The clean-clone ``.ci/run`` of commit 0ee3507, with those changes, ended
SIGNOFF OPEN in 23 minutes (1373 s): chip 6.7 to 13.2 min, current 12.4
min, supply 1.4 to 2.7 min, tune 1.2 to 1.8 min, duty 1.0 to 1.1 min,
startup 0.6 to 0.8 min, replica 0.1 to 1.6 min, and 54 s for the planted
fault. Its supply figures were 62.25 % and 54.55 %, and the chip bench gave
2.419 GHz and code 24 at typical, as by ``signoff sim`` above.

The clean-clone ``.ci/run`` of commit b7ed315 (second cut, every whole-chip
bench starting from a 20 us power-up, ring core wire loads from its
extraction) ended SIGNOFF OPEN for hanvoc.toml and SIGNOFF PASS for
ring_core.toml, and took 49 minutes, past the 30 minutes aimed at. The
hanvoc rows took 2506 s and the planted fault 135 s; ring_core.toml took
about 2 minutes. The per-bench times were not read from that run. By
``signoff sim`` at typical before it, the chip and current benches ran for
more than 12 and 16 minutes, and the extracted core made the tune bench about
four times slower than its schematic, which is why the whole-chip rows still
run on the schematic.

The clean-clone ``.ci/run`` of commit fdf02cb (circuit of design notes 6.8
to 6.10, 50 ns time steps while the ring is held, the chip bench counting
its first window before enable, the supply bench at 1.08 V and 1.32 V only)
took 30.7 minutes (1842 s). ``make startup-corners`` ran first, alone, for
3.4 minutes; the hanvoc rows then took 1562 s and the planted fault 75 s,
while ring_core.toml ran beside them (DRC, LVS, extraction and five benches
in about 10 minutes). The table below gives the time of each bench's runs
in that run, from the run folders' file times, with eight runs sharing the
eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times
     - Longest run
   * - chip
     - 4
     - 2674 s
     - 866 s
   * - duty
     - 20
     - 1827 s
     - 110 s
   * - tune
     - 14
     - 1810 s
     - 148 s
   * - supply
     - 4
     - 993 s
     - 299 s
   * - startup
     - 10
     - 788 s
     - 92 s
   * - current
     - 1
     - 757 s
     - 757 s
   * - restart
     - 4
     - 490 s
     - 180 s
   * - replica, powerup
     - 8
     - 142 s
     - 29 s

The whole-chip runs came to about 9500 s, against about 13500 s in the run
of b7ed315. Since fdf02cb the startup stand-in (now ``make other-corners``,
which also runs the duty bench at the three other corners) and the
extracted-core tuning rows (``hanvoc_extracted.toml``, four tune runs of
about 4 minutes each by ``signoff run`` alone) run beside the hanvoc rows.

The clean-clone ``.ci/run`` of commit 79d4619 (half-scale replica, the
c2c's push-pull stage, benches started longest first) took 14.1 minutes
(845 s), inside the 30 minutes aimed at. The hanvoc rows took 802 s and the
planted fault 33 s. ``ring_core.toml`` (about 3.5 minutes),
``hanvoc_extracted.toml`` (238 s for its four tune runs) and ``make
other-corners`` (about 5 minutes) had ended within the first five minutes.
The bench times below come from the run folders' file times in that run.
Against the run of fdf02cb the tune, duty, startup, current, supply and
restart runs took 35 % to 60 % less time, and the chip runs about the same.
The clean-clone run of 6b2312d, before the benches were ordered longest
first, took 33.7 minutes, past the aim, and its bench times were not
written down, so how much of the difference is the order and how much the
machine's load was not measured.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times
     - Longest run
   * - chip
     - 4
     - 2711 s
     - 754 s
   * - tune
     - 14
     - 1109 s
     - 91 s
   * - duty
     - 20
     - 721 s
     - 49 s
   * - current
     - 1
     - 492 s
     - 492 s
   * - supply
     - 4
     - 415 s
     - 112 s
   * - startup
     - 10
     - 393 s
     - 51 s
   * - restart
     - 4
     - 239 s
     - 66 s
   * - replica, powerup
     - 8
     - 49 s
     - 10 s

The clean-clone ``.ci/run`` of commit bae454b (the same circuit and benches
as 79d4619, with the pending list of that run) took 21.3 minutes (1276 s),
the hanvoc rows 1223 s of it, and gave the same figures. Its bench times
were not read.

The clean-clone ``.ci/run`` of commit ecf4bdc (third cut: every bench on the
ring core's merged-finger extraction, the ring benches from the held ring's
operating point at a 2 ps maximum step, 3 ps in the chip bench, which now
runs to 450 ns) took 29.3 minutes (1759 s), inside the 30 minutes aimed at.
The hanvoc rows took 1628 s and the planted fault 111 s; ``ring_core.toml``
(DRC, LVS, extraction, three rows and its fault, about 5 minutes) and
``make other-corners`` ran beside them. The bench times below come from the
run folders' file times in that run, with eight runs sharing the eight
cores. The chip run at fast_1p32V_m40C took 1646 s, 27.4 minutes of the 30
minute time-out that signoff allows; the four chip runs took 1187 s to
1646 s. That margin is thin: a slower machine or a longer chip run would
time out, and the sign-off would fail.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times
     - Longest run
   * - chip
     - 4
     - 5469 s
     - 1646 s
   * - duty
     - 20
     - 1639 s
     - 95 s
   * - tune
     - 14
     - 1279 s
     - 107 s
   * - supply
     - 4
     - 880 s
     - 226 s
   * - current
     - 1
     - 879 s
     - 879 s
   * - startup
     - 10
     - 769 s
     - 89 s
   * - restart
     - 4
     - 391 s
     - 100 s
   * - replica, powerup
     - 8
     - 61 s
     - 14 s

The clean-clone run of commit 7ec18fe before it, with the bias-ready gate
of design note 9.6 and its power-on bench at four corners, took 34.9
minutes and ended SIGNOFF FAIL; its bench times were not read.

