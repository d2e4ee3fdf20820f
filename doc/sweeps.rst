=========================
Hanvoc sweeps outside CI
=========================

Three make targets in ``sweeps/sweeps.mk`` run sweeps that are too long for
CI: ``make mismatch``, ``make crossings`` and ``make step-check``. Their results are recorded here,
misses included. Each target writes a stamp (date, commit and the files under
``spice``, ``benches``, ``scripts``, ``signoff`` and ``sweeps`` that differ
from it) and its table to ``build/sweeps/mismatch.txt`` or
``build/sweeps/crossings.txt``, and fails when a figure is missing or out of
its limit. ``SWEEPS_JOBS`` (default 2) sets how many ngspice runs go at once.

The full sweeps were run once on commit 33fa5c1 (sections 1.3 and 2.2),
both at ``SWEEPS_JOBS=3`` and side by side, the mismatch sweep again on
commit 17c7cb7 with the half-scale replica (section 1.2) and on commit
53247cb, the third cut on its extracted core (section 1.1), and the crossings
again on commit 011a485 with the mended c2c and divider (section 2.2) and
on commit 53247cb at seven corners (section 2.1), and the power-on bench of
the bias-ready gate, since taken out, alone on commit be7948b (section 2.5). The small trials of the targets
on an earlier circuit are kept below them and are not a record of this
circuit.

1 Mismatch
==========

``make mismatch`` runs the tune bench at typ_1p20V_25C with 30 mismatch
samples::

    signoff sim signoff/hanvoc.toml tune --corner typ_1p20V_25C --samples 30 -j 2 --out build/sweeps/mismatch
    python3 scripts/mismatch.py build/sweeps/mismatch typ_1p20V_25C 30

With no ``--seed``, signoff draws the fixed seeds 1 to 30, one a run folder
(``spec/tune/typ_1p20V_25C_sample_N``), and runs ``-j`` of them at once. It
also runs the bench once without mismatch, because the swing row has no
samples; that run is not in the statistics. ``scripts/mismatch.py`` reads
f_low_ghz, f_high_ghz and swing_mv from each sample's ``post.log`` and prints
sigma/mean of each, sigma being the sample standard deviation (n - 1), against
the design targets of 2.5 % for frequency and 10 % for swing. A sample with a
missing or unreadable figure stops it with exit 2 and no statistics; a missed
target gives exit 1.

The 31 runs took about 20 min at ``SWEEPS_JOBS=3`` in the record of section
1.1 (both tuning ends a run, each from the held ring's operating point).

1.1 Record on commit 53247cb
----------------------------

Run 2026-12-24 16:29 UTC in the working checkout of commit 53247cb (third
cut: replica sinks under copies of the pair and run switch, the common mode
referenced to VDD less M1's headroom, the ring core from its merged-finger
extraction, a 2 ps maximum step while the ring runs), with no file under
``spice``, ``benches``, ``scripts``, ``signoff`` or ``sweeps`` changed, in
about 20 minutes::

    make mismatch SWEEPS_JOBS=3

Every seed gave a figure. The target failed (exit 1): the frequency at a
tuning input of 0.2 V misses its 2.5 %; the top of tuning and the swing
meet theirs. The swing's sigma fell from 14.0 % (section 1.2) to 7.8 % with
the third cut; which of its changes narrowed it was not run apart. The ranges were read from
the same ``post.log`` files by a numpy run of ``scripts/mismatch.py``'s
reader.

========== ======= ====== ========== ====== ===============
figure     samples mean   sigma/mean target range
========== ======= ====== ========== ====== ===============
f_low_ghz  30      1.576  5.49 %     2.5 %  1.336 to 1.742
f_high_ghz 30      3.579  2.41 %     2.5 %  3.431 to 3.827
swing_mv   30      705.7  7.81 %     10 %   604.0 to 817.2
========== ======= ====== ========== ====== ===============

The run without mismatch gave 1.588 GHz, 3.607 GHz and 713 mV. Every seed
meets the locked rows (tune_low at most 2.3 GHz, tune_high at least 2.8 GHz,
swing at least 300 mV). The spread at the bottom of tuning was not traced
to its devices in this run; it stands in ``signoff/pending``.

1.2 Record on commit 17c7cb7
----------------------------

Run 2026-12-24 06:19 UTC on a clean clone of commit 17c7cb7 (replica at
half scale, design note 7.5), in about 6 minutes::

    make mismatch SWEEPS_JOBS=4

Every seed gave a figure, seed 25 included (1.314 GHz at 0.2 V, 3.060 GHz
at 1.0 V and 326 mV of swing, the lowest swing of the 30). All three
figures still miss their targets (exit 1).

========== ======= ====== ========== ====== ===============
figure     samples mean   sigma/mean target range
========== ======= ====== ========== ====== ===============
f_low_ghz  30      1.306  4.52 %     2.5 %  1.142 to 1.417
f_high_ghz 30      3.240  2.90 %     2.5 %  3.060 to 3.410
swing_mv   30      696.5  14.01 %    10 %   326.0 to 848.2
========== ======= ====== ========== ====== ===============

Over the 29 seeds other than 25 (a by-hand numpy run over the same
``post.log`` files) sigma over mean is 4.60 % at 0.2 V, 2.75 % at 1.0 V and
9.76 % for the swing, against 4.71 %, 3.00 % and 12.7 % in the record below.
Halving the replica's mismatch narrowed the frequency spread little. The
ring's own devices were not run alone to show how much of the rest is
theirs.

1.3 Record on commit 33fa5c1
----------------------------

Run 2026-12-24 03:07 UTC, commit 33fa5c1 with no file under ``spice``,
``benches``, ``scripts``, ``signoff`` or ``sweeps`` changed, in about 23
minutes::

    make mismatch SWEEPS_JOBS=3

The target failed (exit 2): sample 25 gave no figure. In that seed the
ring holds still at a tuning input of 0.2 V (4 mV peak to peak on stage 4,
the outputs 34 mV apart, over the last 6 ns of the run), while it runs at
1.0 V with 488 mV. ``scripts/mismatch.py`` prints no statistics when a
sample is missing, so the figures below were computed over the other 29
samples by a by-hand numpy run over their ``post.log`` files, with the same
statistic (sample sigma over mean). All three miss their targets.

========== ======= ====== ========== ====== ===============
figure     samples mean   sigma/mean target range
========== ======= ====== ========== ====== ===============
f_low_ghz  29      1.309  4.71 %     2.5 %  1.143 to 1.418
f_high_ghz 29      3.265  3.00 %     2.5 %  3.075 to 3.446
swing_mv   29      715.8  12.7 %     10 %   461.5 to 863.8
========== ======= ====== ========== ====== ===============

1.4 Trial of the target, 3 seeds (not the record)
-------------------------------------------------

Run 2026-12-24 00:56 UTC on commit d575321 with the uncommitted edits above,
in 4 min 45 s::

    make -f Makefile -f sweeps/sweeps.mk mismatch MISMATCH_SAMPLES=3 SWEEPS_DIR=/tmp/work/sweeps/trial

========== ======= ====== ======= ========== ====== ======
figure     samples mean   sigma   sigma/mean target status
========== ======= ====== ======= ========== ====== ======
f_low_ghz  3       1.344  0.06627 4.93 %     2.5 %  MISSED
f_high_ghz 3       3.13   0.06626 2.12 %     2.5 %  met
swing_mv   3       573.8  48.29   8.42 %     10 %   met
========== ======= ====== ======= ========== ====== ======

========================== ========= ========== ========
run                        f_low_ghz f_high_ghz swing_mv
========================== ========= ========== ========
seed 1                     1.404     3.204      575.7
seed 2                     1.355     3.109      621.1
seed 3                     1.273     3.076      524.6
no mismatch                1.326     3.125      576.3
========================== ========= ========== ========

Three samples say little about sigma; both ends moved by the same 0.066 GHz.

2 Crossings
===========

``make crossings`` runs each bench of ``CROSSING_BENCHES`` once at each
corner of ``CROSSING_CORNERS``, one ``signoff sim`` a pair, ``SWEEPS_JOBS``
at once::

    signoff validate sweeps/crossings.toml
    signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/sweeps/crossings/BENCH/CORNER
    python3 scripts/crossings.py sweeps/crossings.toml build/sweeps/crossings --benches ... --corners ...

``sweeps/crossings.toml`` lies outside ``signoff/``, which CI runs whole. It
has the circuit, spice options and benches of ``signoff/hanvoc.toml`` and
copies of the rows of ``signoff/hanvoc.limits.toml`` and of the own rows of
``signoff/hanvoc.toml`` without their samples, so that each row is judged
once at each corner; ``tests/test_sweeps.py`` fails if a copied limit
differs from the locked one. current, code and main_typical are left out,
since they hold at typical only. ``scripts/crossings.py`` reads each run's
``spec/values.csv`` and prints one table of figure against limit, a column a
corner, with the worst value where a figure is printed more than once. A
miss is marked MISSED, and a row with no value is marked so, with the reason
signoff gave.

===================== ======= ====== ====== ========= ===============================
corner                process vdd    temp   res, cap  why
===================== ======= ====== ====== ========= ===============================
slow_1p08V_m40C       ss      1.08 V -40 C  wcs       slow and cold; the locked corner
fast_1p08V_110C       ff      1.08 V 110 C  bcs       fast and hot at the low supply
slow_rcbcs_1p08V_110C ss      1.08 V 110 C  bcs       passives against transistors
fast_rcwcs_1p32V_m40C ff      1.32 V -40 C  wcs       passives against transistors
sf_1p08V_m40C         sf      1.08 V -40 C  wcs       slow NMOS, fast PMOS, low and cold
fs_1p08V_m40C         fs      1.08 V -40 C  wcs       fast NMOS, slow PMOS, low and cold
fs_1p32V_110C         fs      1.32 V 110 C  bcs       fast NMOS, slow PMOS, high and hot
===================== ======= ====== ====== ========= ===============================

The two passive crossings are slow_1p08V_110C and fast_1p32V_m40C with only
their resistors and capacitors flipped, so that beside those CI corners they
show what the passives alone move (rppd 234 against 286 ohm/sq, rhigh 1020
against 1700 ohm/sq). The currents are mirrored from ibias, so the
rppd-loaded swings of the divider and the c2c and the bias offset across
xr_vtop follow R: the first crossing puts the smallest of them with the
weakest transistors at the low supply and high temperature, the second the
largest with the strongest. slow_1p08V_m40C is a locked corner, at which
CI already runs tune, replica, powerup, supply, restart and chip, and
``make other-corners`` startup and duty.

The default benches are replica, powerup, startup, tune, duty and chip:
chip is the only bench that judges the divider (main_corners), and duty the
only one that judges the c2c. The 42 runs of seven corners took about 23 min at ``SWEEPS_JOBS=5`` (section
2.1), most of it the seven chip runs of 9 to 16 min each. supply and restart
have rows in the configuration and can be added to ``CROSSING_BENCHES``.

2.1 Record on commit 53247cb
----------------------------

Run 2026-12-24 16:50 UTC in the working checkout of commit 53247cb (third
cut, the ring core from its merged-finger extraction), with no file under
``spice``, ``benches``, ``scripts``, ``signoff`` or ``sweeps`` changed, in
about 23 minutes, beside the last runs of the mismatch sweep::

    make crossings SWEEPS_JOBS=5

Every run gave its figures. The target failed (exit 1): 14 of 140 figures
missed, all of them in the stack's headroom at the top of tuning and in the
swing loop that rails there, the rows that stand in ``signoff/pending``
(design note 9.3). Every locked row is met at all seven corners, on the
extracted core. replica_stability, which had no value at slow_1p08V_m40C
in section 2.2, now has one at every corner, though one bias loop still
has no crossing at four of them.

==================== ============ =============== ================ ===================== ===================== =============== ============== =============
row                  limit        slow_1p08V_m40C fast_1p08V_110C  slow_rcbcs_1p08V_110C fast_rcwcs_1p32V_m40C sf_1p08V_m40C   fs_1p08V_m40C  fs_1p32V_110C
==================== ============ =============== ================ ===================== ===================== =============== ============== =============
tune_low             <= 2.3 GHz   1.578           1.462            1.276                 1.671                 1.585           1.65           1.439
tune_high            >= 2.8 GHz   3.444           3.112            2.83                  3.743                 3.557           3.481          3.121
swing                >= 300 mV    654.5           633.7            587.9                 788.4                 721             642.7          684.3
startup_time         <= 20 ns     0.6403          1.075            0.8382                0.2575                0.6139          0.5969         0.7016
startup_mode         >= 1         1               1                1                     1                     1               1              1
duty                 45 to 55 %   51.58           50.79            49.74                 53.19                 53.05           49.38          49.27
main_corners         3.99 to 4.01 4               4                4                     4                     4               4              4
replica_stability    >= 45 deg    99.53           101.4            100.5                 93.33                 97.66           114.9          95.52
replica_cm_stability >= 45 deg    53.88           64.83            63.18                 57.02                 58.21           53.78          60.82
powerup_settles      <= 50 mV     1.152           0.4975           0.5426                0.567                 0.4075          1.515          0.7621
powerup_servo        <= 5 mV      0.0038          0.2595           0.4287                0.0366                0.058           0.0372         0.1921
vb2_headroom         >= 0.1 V     0.06113 MISSED  0.1756           0.05931 MISSED        0.4107                0.1481          0.08563 MISSED 0.3074
m1_headroom          >= 0.2 V     0.2366          0.3101           0.3005                0.2459                0.2367          0.2447         0.3151
tail_headroom        >= 0.18 V    0.1392 MISSED   0.2178           0.1516 MISSED         0.4049                0.1425 MISSED   0.2008         0.4009
m1_saturation        >= 0.03 V    0.05937         0.08546          0.0832                0.06399               0.06037         0.06016        0.08748
tail_saturation      >= 0.03 V    -0.01629 MISSED -0.002483 MISSED -0.0645 MISSED        0.2461                -0.01854 MISSED 0.04731        0.1842
tail_tracking        <= 3 %       0.1488          0.1942           0.3165                0.1191                0.1547          0.137          0.1584
opened_m2_on         >= 1 uA      9.668           16.32            13.4                  10.86                 10.64           9.041          14.5
servo_stability      >= 45 deg    69.94           54.34            55.19                 71.04                 70.2            70.4           52.96
bias_loop_crossings  <= 0         1 MISSED        0                1 MISSED              0                     1 MISSED        1 MISSED       0
==================== ============ =============== ================ ===================== ===================== =============== ============== =============

The replica bench exits 1 at the five corners with a miss. At 1.08 V the
tail margin is short at every corner run but fs_1p08V_m40C (0.047 V), at
fast_1p08V_110C by 0.033 V. At fs_1p08V_m40C
vb2 is 0.086 V and the swing loop has no crossing; the review's figure of
0.096 V for vb2 at fs_1p32V_110C is now 0.307 V. Each miss is in
``signoff/pending`` under its row.

2.2 Record on commit 011a485
----------------------------

Run 2026-12-24 08:11 UTC on a clean clone of commit 011a485 (half-scale
replica, the c2c's push-pull stage and the divider's wider hold pair), in
about 9 minutes::

    make crossings SWEEPS_JOBS=6

The target failed (exit 2): 4 of 68 figures missed or gave no value, all of
them in the bias loops.

==================== ============ =============== =============== ===================== =====================
row                  limit        slow_1p08V_m40C fast_1p08V_110C slow_rcbcs_1p08V_110C fast_rcwcs_1p32V_m40C
==================== ============ =============== =============== ===================== =====================
tune_low             <= 2.3 GHz   1.547           1.332           1.183                 1.4
tune_high            >= 2.8 GHz   3.584           3.058           2.85                  3.412
swing                >= 300 mV    329.9           579.8           437.9                 875.2
startup_time         <= 20 ns     0.6364          1.515           1.335                 0.9492
startup_mode         >= 1         1               1               1                     1
duty                 45 to 55 %   51.56           50.88           50.58                 53.28
main_corners         3.99 to 4.01 4               4               4                     4
replica_stability    >= 45 deg    no value        101.6           104.8                 94.01
replica_cm_stability >= 45 deg    63.62           70.88           73.49                 62.97
powerup_settles      <= 50 mV     1.175           0.8685          1.089                 0.704
powerup_servo        <= 5 mV      0.0022          0.254           0.4237                0.0372
vb2_headroom         >= 0.1 V     0.1422          0.1576          0.09654 MISSED        0.259
m1_headroom          >= 0.2 V     0.2079          0.3895          0.323                 0.4518
tail_headroom        >= 0.18 V    0.2094          0.2031          0.1846                0.2588
opened_m2_on         >= 1 uA      9.224           16.14           13.07                 10.53
servo_stability      >= 45 deg    70.61           55.49           56.9                  71.09
bias_loop_crossings  <= 0         2 MISSED        0               1 MISSED              0
==================== ============ =============== =============== ===================== =====================

The c2c and the divider, which missed in the record below, meet their rows
at every crossing (design note 7.6). replica_stability has no value at
slow_1p08V_m40C because the swing loop's gain stays below 1 there, as in
CI (design note 7.3), and vb2_headroom at slow_rcbcs_1p08V_110C is not
mended. Both stand in ``signoff/pending``.

2.3 Record on commit 33fa5c1
----------------------------

Run 2026-12-24 03:07 UTC, commit 33fa5c1 with no file under ``spice``,
``benches``, ``scripts``, ``signoff`` or ``sweeps`` changed, in about 37
minutes::

    make crossings SWEEPS_JOBS=3

The target failed (exit 2): 9 of 68 figures missed or gave no value.

==================== ============ =============== =============== ===================== =====================
row                  limit        slow_1p08V_m40C fast_1p08V_110C slow_rcbcs_1p08V_110C fast_rcwcs_1p32V_m40C
==================== ============ =============== =============== ===================== =====================
tune_low             <= 2.3 GHz   1.547           1.334           1.183                 1.403
tune_high            >= 2.8 GHz   3.505           3.064           2.809                 3.423
swing                >= 300 mV    317.6           594.1           437.7                 901.7
startup_time         <= 20 ns     0.6358          1.506           1.326                 0.9446
startup_mode         >= 1         1               1               1                     1
duty                 45 to 55 %   no value        52.32           no value              56.02 MISSED
main_corners         3.99 to 4.01 4               2.139 MISSED    3.543 MISSED          4
replica_stability    >= 45 deg    no value        102             105.4                 94.25
replica_cm_stability >= 45 deg    63.56           70.9            73.6                  63.03
powerup_settles      <= 50 mV     1.191           0.8814          1.103                 0.7124
powerup_servo        <= 5 mV      0.0023          0.2534          0.4229                0.0374
vb2_headroom         >= 0.1 V     0.1426          0.1588          0.09656 MISSED        0.2645
m1_headroom          >= 0.2 V     0.2075          0.3883          0.3229                0.4467
tail_headroom        >= 0.18 V    0.2093          0.2018          0.1835                0.2588
opened_m2_on         >= 1 uA      4.877           8.397           6.797                 5.501
servo_stability      >= 45 deg    70.78           55.6            56.97                 71.18
bias_loop_crossings  <= 0         2 MISSED        0               1 MISSED              0
==================== ============ =============== =============== ===================== =====================

The blocks that stopped working or missed a row at a crossing in that run
are listed below. The c2c and the divider were mended afterwards (section
2.2).

- The c2c (duty): at slow_1p08V_m40C and slow_rcbcs_1p08V_110C it gives 3
  and 6 clock cycles in the 12 ns measured at a tuning input of 1.0 V (ring
  near 3.5 GHz and 2.8 GHz), and at fast_rcwcs_1p32V_m40C 56.0 % duty.
  At slow_1p08V_m40C at 0.2 V it starts 8 ns after enable and then runs.
- The divider (main_corners): at fast_1p08V_110C the ring runs 2.14
  times as fast as clk_div instead of 4 (code 46 against 24.6 expected), and at
  slow_rcbcs_1p08V_110C at 3.54.
- vb2_headroom at slow_rcbcs_1p08V_110C (0.097 V) and the swing loop
  without gain (bias_loop_crossings, replica_stability) as at the CI corners.

2.4 Trial of the target, replica at slow_rcbcs_1p08V_110C (not the record)
--------------------------------------------------------------------------

Run 2026-12-24 01:02 UTC on commit d575321 with the uncommitted edits above,
in 17 s::

    make -f Makefile -f sweeps/sweeps.mk crossings CROSSING_BENCHES=replica CROSSING_CORNERS=slow_rcbcs_1p08V_110C SWEEPS_DIR=/tmp/work/sweeps/trial

==================== ========= =====================
row                  limit     slow_rcbcs_1p08V_110C
==================== ========= =====================
replica_stability    >= 45 deg 117
replica_cm_stability >= 45 deg 73.21
vb2_headroom         >= 0.1 V  0.09305 MISSED
m1_headroom          >= 0.2 V  0.3009
tail_headroom        >= 0.18 V 0.2244
opened_m2_on         >= 1 uA   7.233
servo_stability      >= 45 deg 55.98
bias_loop_crossings  <= 0      1 MISSED
==================== ========= =====================

Both misses are at a tuning input of 1.0 V: vb2 fell to 0.093 V, and the
swing loop's gain stayed below 1 at every frequency, as at typical
(``signoff/pending``), so replica_stability is its margin at 0.2 V alone.

2.5 Record of the poweron bench on commit be7948b
-------------------------------------------------

Run 2026-12-24 18:33 UTC in the working checkout of commit be7948b (the
bias-ready gate and its power-on bench), with only ``signoff/pending``
changed, in about 11 minutes::

    make crossings CROSSING_BENCHES=poweron SWEEPS_JOBS=7 SWEEPS_DIR=build/sweeps_poweron

The target passed: the ring runs in its intended mode 20 ns after the gate's
enable at all seven corners. The figures below are those that the post
script printed beside the row (design note 9.6 says what each is).

===================== ======== ======== =========== ========= ========
corner                enable   cm error servo error full      f
===================== ======== ======== =========== ========= ========
slow_1p08V_m40C       2.062 us 24.7 mV  0.24 mV     0.59 ns   3.16 GHz
fast_1p08V_110C       1.394 us 82.2 mV  0.30 mV     1.32 ns   2.91 GHz
slow_rcbcs_1p08V_110C 1.783 us 76.0 mV  0.80 mV     1.90 ns   2.54 GHz
fast_rcwcs_1p32V_m40C 1.550 us 28.9 mV  0.53 mV     0.24 ns   3.46 GHz
sf_1p08V_m40C         1.761 us 23.6 mV  0.36 mV     0.55 ns   3.28 GHz
fs_1p08V_m40C         1.828 us 45.3 mV  0.20 mV     0.57 ns   3.25 GHz
fs_1p32V_110C         1.504 us 81.4 mV  0.39 mV     0.99 ns   2.89 GHz
===================== ======== ======== =========== ========= ========

The same target on commit 99f5be4, with the first version of the bench,
gave no value at slow_rcbcs_1p08V_110C and fast_rcwcs_1p32V_m40C (design
note 9.6) and the row met at the other five. The gate and its bench were
taken out of the product after the clean-clone run of commit 7ec18fe
(design note 9.6); this record stays as that of the second cut.

3 Step check
============

``make step-check`` runs the tune and supply benches at typ_1p20V_25C and
slow_1p08V_m40C twice, at the benches' own maximum step (2 ps) and at half of
it (``--at tmax=1p``), on the ring core's merged-finger extraction::

    signoff sim signoff/hanvoc.toml tune supply --corner typ_1p20V_25C,slow_1p08V_m40C --samples 0 -j 4 --out build/sweeps/step/coarse
    signoff sim signoff/hanvoc.toml tune supply --corner typ_1p20V_25C,slow_1p08V_m40C --samples 0 -j 4 --at tmax=1p --out build/sweeps/step/fine
    python3 scripts/step_check.py build/sweeps/step/coarse build/sweeps/step/fine --benches tune supply --corners typ_1p20V_25C slow_1p08V_m40C --fine-suffix _tmax_1p

``scripts/step_check.py`` fails when halving the step moves any figure by
more than 0.5 % (a figure in percent by more than 0.5 points), or when a run
or a figure is missing in either set. The record goes to
``build/sweeps/step_check.txt``. Each signoff sim ends with exit 1 because
i2_supply misses its row in both sets, which the recipe records and goes on.

3.1 Record on commit 201999c
----------------------------

Run 2026-12-24 15:57 UTC on commit 201999c with no file under ``spice``,
``benches``, ``scripts``, ``signoff`` or ``sweeps`` changed, in about 19
minutes at ``SWEEPS_JOBS=4``. The target failed the first time: signoff
names the half-step runs' folders ``CORNER_tmax_1p``, and the comparison
looked for ``CORNER``. The script was given ``--fine-suffix`` (commit
109aa4e) and run again by hand on the same run folders. No figure moved by
more than 0.055 % (exit 0).

====== =============== ============ ====== ========= ========
bench  corner          figure       step   half step change
====== =============== ============ ====== ========= ========
tune   typ_1p20V_25C   f_low_ghz    1.5881 1.5883    0.014 %
tune   typ_1p20V_25C   f_high_ghz   3.6072 3.6091    0.053 %
tune   typ_1p20V_25C   swing_mv     713.18 713.17    0.001 %
tune   slow_1p08V_m40C f_low_ghz    1.6666 1.6669    0.017 %
tune   slow_1p08V_m40C f_high_ghz   3.6804 3.6824    0.055 %
tune   slow_1p08V_m40C swing_mv     647.99 648.00    0.001 %
supply typ_1p20V_25C   shift_pct    3.5219 3.5263    0.004 pt
supply typ_1p20V_25C   i2_shift_pct 2.3386 2.1808    0.158 pt
supply slow_1p08V_m40C shift_pct    4.2284 4.2353    0.007 pt
supply slow_1p08V_m40C i2_shift_pct 2.8791 2.7637    0.115 pt
====== =============== ============ ====== ========= ========

The top of tuning at slow_1p08V_m40C, which the second cut's benches found
dead, reads 3.680 GHz with 648 mV of swing at both steps.
