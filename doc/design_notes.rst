=========================
Hanvoc design notes
=========================

Each note below records a failure met while the first cut of the circuit was
built, with its cause and the fix. Figures name the simulation that showed
them. All runs are ``signoff sim signoff/hanvoc.toml BENCH --corner CORNER``
on the schematic unless a note says otherwise.

1 Replica error amplifiers
==========================

1.1 Swing amplifier saturated
-----------------------------

The first swing amplifier had w=4u l=0.5u input pairs. Each pair switched
fully with 0.14 V across it, so the amplifier compared nothing and the
operating point of the replica settled with the opened outputs 0.23 V apart.
The input devices are now w=1u l=2u, whose overdrive keeps both pairs linear
over the difference they compare.

1.2 Common-mode amplifier could not reach vb2
---------------------------------------------

An NMOS-input stage cannot pull its output below its own tail node, which sits
one gate-source voltage under the 0.9 V inputs, while vb2 must reach 0.1 V to
0.4 V. A second stage was added. An NMOS common-source second stage failed at
fast_1p32V_m40C (ring common mode 110 mV low), because at 1.32 V the first
stage output could not fall far enough to turn it off. The second stage is
now a PMOS common-source device. At first it left a 30 mV systematic offset
at typical, because it ran at a different current density from the mirror
diode XP3. It is now sized at that density (w=4u l=0.5u at 10 uA), and the
replica bench gives 1.5 mV of common-mode error at typ_1p20V_25C.

2 Replica matching and operating range
======================================

2.1 Narrow replica fingers
--------------------------

The quarter-scale replica first divided every device width by four at a
fixed finger count. Its 2.5 um M1 fingers did not behave like the ring's 10
um fingers and the ring's output common mode sat 70 mV above the replica's.
The load now scales by finger count, so that the replica keeps the ring's
finger widths. For the same reason every mirror of itail uses 1 um fingers:
4 um and 8 um fingers of the same total width differed by 17 % in current.

2.2 Opened loads cut M2 off
---------------------------

With the opened loads at 3 I_tail/4 and I_tail/4 and a 0.2 V reference, the
loop settled with the M2 of the heavier opened load at 0.8 uA at typical and
at 0.2 uA at slow_1p08V_m40C, where the swing loop had negative phase
margin. The loop sets gm2 in proportion to I_tail, which with M2 in moderate
inversion needs a small I2 at the low end of the tuning range. The opened
loads now take 9 I_tail/16 and 7 I_tail/16, and the reference is 36 mV, so
the same gm2 is asked for with a smaller step. This is not enough at
slow_1p08V_m40C (see section 5).

2.3 Slow, cold operating point
------------------------------

The operating point of the replica bench did not converge at
slow_1p08V_m40C (gmin and source stepping failed, singular matrix at an rppd
node). A 10 Gohm shunt on every node (option rshunt=1e10) lets it converge
and moves no figure.

3 Power-up latch of the swing loop
==================================

With no help the replica powers up dead. With va at ground every M3 is off,
x rises to VDD, every M1 is off, and the sinks pull all replica outputs to
ground. The opened outputs then differ by nothing, less than the reference,
so the swing amplifier holds va at ground. The powerup bench (supply and
ibias ramped from 0 V in 200 ns, no initial conditions) showed it with the
clamp removed: the closed output ended at ground and its common-mode error
was 962 mV at typ_1p20V_25C, 831 mV at slow_1p08V_m40C and 1096 mV at
fast_1p32V_m40C. A small PMOS (XSU) from VDD to va, gated by the closed
output, now pulls va up while that output is near ground and is off once it
has risen. The same bench then ends with 1.5 mV of error at typical.

4 Start-up and enable
=====================

4.1 Tails switched at enable
----------------------------

The first enable switched the four tails. The loads then had to take up the
tail current through their slow inductive path, the stage outputs sagged,
and the kick current that had been drawn from p1 decayed with them. The ring
restarted from numerical noise and took 10 ns to 15 ns at the low end of the
tuning range (tune bench, typ_1p20V_25C). The tails then stayed on, a PMOS
shorted the stage 1 outputs while en was low, and at enable a 0.3 ns pulse of
I_tail/2 out of p1 started the ring.

4.2 en did not hold the ring
----------------------------

The PMOS short alone did not stop a ring that had run: after a supply ramp
with en low the ring already oscillated at a smaller swing, so start-up
figures taken from an operating point held only where that point happened to
be still. Three holds were tried in by-hand runs of the startup deck
(supply ramp from 0 V with en low, typ_1p20V_25C, nominal unless named):

- A device from stage 1's tail to VDD, gate at VDD, to take the tail current
  from the pair. The pair's gates sit near 0.9 V to 1.1 V, only 0.1 V to
  0.3 V below the hold gate, so the pair kept part of the current, and the
  uncrossed ring (the planted fault) kept running while held.
- A pair of such devices into p1 and n1, which keeps the loads biased. The
  same margin left the uncrossed ring running (1.2 V peak to peak between p4
  and n4 at 300 ns).
- Stage 1's tail gate parted from itail and pulled to ground, with the PMOS
  short. This held both rings still, but at enable the 0.25 pF tail gate and
  the unbiased loads drew itail from 0.43 V to 0.37 V and moved va and vbx,
  and the kick died away before the ring grew in 3 of 10 mismatch samples
  (mode_ok = 0).

The hold now opens stage 1's pair from its tail with a series switch (run,
tied to VDD in stages 2 to 4), carries the tail current to p1 and n1 in
equal halves through a hold pair while en is low, and keeps the PMOS short
against what the pair's gate-drain capacitance passes from stage 4. Nothing
that the replica sets moves at enable. With it the startup bench at
typ_1p20V_25C gives mode_ok = 1 and 0.32 ns to 0.66 ns to full swing in all
ten samples, and the uncrossed ring gives mode_ok = 0 in all ten. A by-hand
run at slow_1p08V_m40C that dropped en for 30 ns after 40 ns of running saw
the ring stop within 10 ns and start again at the next enable. The series
switch costs frequency: f_high_ghz at typ_1p20V_25C fell from 3.42 GHz to
3.16 GHz (tune bench).

4.3 Start-up bench without an operating point
---------------------------------------------

The whole chip's operating point failed (gmin and source stepping, then a
transient fallback) in 4 to 6 of 10 samples of the uncrossed ring, so the
planted fault errored instead of failing. The startup bench now ramps supply
and ibias from 0 V in 20 ns with no initial conditions, holds the ring with
en low for 20 us so that the vref filter (2.7 us) and the replica settle,
and prints how far they are from settled at enable (vref_error_mv,
cm_error_mv) and how still the held ring is (hold_mv, stage 4 peak to peak
before enable, about 1 mV). vref_error_mv is 6.1 mV at slow_1p08V_m40C, 1.1
mV or less elsewhere. A 5 ns step limit while held gave the same figures as
1 ns at typical in half the time.

5 Output common mode and frequency
==================================

At an output common mode of VDD - 0.24 V M1 has only 0.24 V across it and
the ring reached 2.17 GHz at a tuning input of 0.6 V (startup bench,
typ_1p20V_25C, before the buffers were added). The common-mode reference
now sits 0.29 V below VDD, and the same bench gives 2.60 GHz with the output
buffer and divider in place. The extra 50 mV comes out of the pair and tail
headroom at slow_1p08V_m40C, where the stack has not been rechecked.

6 Second cut: the tuning current sets the loads
===============================================

The notes below were met while the second cut was built. Unless a note says
otherwise, the figures come from by-hand transients of the bias blocks and
the ring (supply ramp from 0 V, en low, then enabled) at typ_1p20V_25C, or
from ``signoff sim`` of the named bench.

6.1 M2 body effect
------------------

With the stage common mode referenced to ground (about 0.75 V at typical),
M2's source sat 0.45 V below its body at VDD, its threshold rose, and the
common-mode loop railed vb2 at 0 V with the closed replica output still 50 mV
high. M2 now sits in an n-well of its own tied to its source, and M2 is twice
as wide (4 um fingers) with half the series resistor (l=0.6u), so vb2 stays
near 0.1 V at the top of the tuning range (``replica.vb2_min_v``).

6.2 Opened loads at 5/8 and 3/8
-------------------------------

At the floor of the tuning range the swing loop asked for more tail current
than the heavier opened load's M2 could pass (I2 below I_tail/8), that M2 cut
off and the loops fell into a relaxation cycle of about 80 ns with the
closed replica output dropping to ground. The opened loads are back at 9/16
and 7/16 of I_tail, with a 70 mV reference.

6.3 Swing loop output and tail cap
----------------------------------

The swing amplifier's output has to sit above its input pairs' sources (0.4
V) and still turn on the PMOS that feeds the tail diode at 1.08 V. With a
8u/2u PMOS mirror it sat at 0.5 V, the input devices went into triode and
the loop gain fell below 1. The mirror is now wide (low source-gate drop) and
the PMOS 64 um wide. Without a limit the loop could also rail the tails,
which starved every load's M3 of headroom and held the servo at VDD; a pbias
mirror in series now caps the ring tails at 1.2 mA. The loop gain stays
below 1 at the top of the tuning range (``replica.crossings_missing``,
pending).

6.4 I_X taken from the tail line
--------------------------------

With I_X at 0.375 I_tail from the tail line, the swing loop reached the va
servo through yref, and at the floor (I2 near 30 uA) the loops ran in a
relaxation cycle and the ring did not start. I_X now follows the tuning
current (an equal second output of the v2i, 0.75 I_V per load). The same
transient then gave 1.29 GHz at the floor, 4.31 GHz at the top and 0.1 % of
supply shift at a tuning input of 0.6 V, with ideal v2i currents.

6.5 va servo
------------

A 16u/8u second stage put 1.7 pF on the first stage's output and a second
pole near the unity-gain frequency (23 deg of margin at 0.6 V). A short second
stage then left 8 mV of systematic offset, because the first stage's output
settled at its gate-source voltage and not the mirror's; an 8u/8u mirror also
left the PMOS inputs 0.07 V of drain headroom at the floor, where y sits near
0.05 V. The mirror is now 16u/4u, the second stage a 16u/4u device at the
mirror's density, and the Miller capacitor 3 pF with a 2.5 kohm zero
resistor. The replica bench gives 62 deg to 64 deg of margin at both ends and
the tune bench 0.1 mV of servo error at enable.

6.6 Output buffer oscillating while held
----------------------------------------

The new c2c holds its duty with a feedback loop around an AC-coupled
inverter chain, and with no input it oscillates by itself. With the ring
held, clk_out toggled and the startup bench ran past 5 minutes. The c2c
bias (and the divider's, which also needs test_en) is now switched off while
en is low. Switching the c2c's mirrors straight onto nbias at enable dipped
nbias by 0.12 V, the replica loops moved the ring's common mode by 0.15 V and
the ring died 15 ns after starting; each switched bias now has a diode of its
own fed from pbias.

6.7 The drawn core
------------------

The extracted core carries 38 fF to 44 fF of wiring on each ring node against
the 9 fF estimated in the schematic, mostly from the generated finger strips.
Two failures followed on the extraction (tune bench, typ_1p20V_25C):

- The held ring ran at 0.4 V peak to peak before enable, with the 4 um PMOS
  short across stage 1. A by-hand run of the extracted netlist with a 16 um
  short held it still, and the short is now 16 um in both the schematic and
  the layout.
- At the top of the tuning range (v2i ceiling 90 uA, I2 near 360 uA) the
  ring did not oscillate at all, and a larger swing reference (70 mV and 92
  mV) did not help. With the ceiling at 60 uA (I2 near 240 uA) a by-hand run
  gave 3.45 GHz and 506 mV.

The frequency at a tuning input of 0.6 V then fell to 1.86 GHz (startup
bench); vref was lowered by 0.04 V (2.5 kohm above nbias) to bring it back
toward 2.5 GHz.

6.8 V2I off after a cold power-up
---------------------------------

The tune bench at slow_1p08V_m40C gave no oscillation at either tuning end,
with yref near 0 V (clean-clone run of b7ed315). A by-hand transient of the
bias and v2i alone at that corner (supply ramp from 0 V, vtune 0.6 V) gave
an output of -4 pA after 10 us: the sink that sets pcas hung from nloc, so
with nloc at 0 V pcas stayed one threshold under VDD, xm_lrefc stayed off
and nloc got no current. At typical leakage pulled it out. The review had
put the missing current down to the tail's headroom (C3). The pcas sink now
hangs from nbias, which the bias pin sets, and the same transient gives
47.4 uA at 0.6 V.

6.9 Degenerated V2I pair
------------------------

The undegenerated pair steered the whole span within about 0.1 V of vref
(5 % to 95 % of the span from 0.49 V to 0.69 V at typical, 0.56 V to 0.72 V
at slow_1p08V_m40C, by-hand DC sweep of bias and v2i), so the tuning gain
near the middle was several times the planned one and the frequency at 0.6 V
moved with vref from corner to corner. Each leg now has 4 kohm of rppd
degeneration and the tail sink its own 8 um length without a cascode. The
same sweep puts 5 % to 95 % of the span between 0.31 V and 0.93 V at typical
and within 0.24 V to 1.00 V at every corner and at ff, 1.08 V, 110 C. At
vtune 0.2 V the tail sits 0.13 V up at slow_1p08V_m40C, where the vtune side
is off.

6.10 Ring stopped at the top of tuning at the slow corners
----------------------------------------------------------

With the v2i fixed, the ring still stopped above a tuning input of 0.7 V at
slow_1p08V_m40C and above 0.8 V at slow_1p08V_110C: the swing fell as I2
rose and then the ring held still. At slow_1p08V_m40C the stage common mode
sat 0.2 V under VDD, because it is one pair gate-source voltage over a fixed
tail drain, and the tails sat at their 1.2 mA cap. Each attempt below was a
``signoff sim`` of a scratch tune bench (ring started from power-up, swing
and frequency 25 ns to 40 ns after enable) and of the replica bench, on the
schematic with the drawn core's wire loads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow_1p08V_m40C at 1.0 V
     - slow_1p08V_110C at 1.0 V
     - Replica bench
   * - tail cap 2 mA
     - held still (common mode 0.91 V)
     - not run
     - not run
   * - tail cap 2 mA, vts resistor 4 to 2.7 kohm
     - 3.36 GHz, 465 mV
     - not run
     - vb2 0.087 V at slow_1p08V_m40C
   * - tail cap 2 mA, vts resistor 3.2 kohm
     - 3.39 GHz, 350 mV
     - 2.81 GHz, 442 mV
     - headroom rows met at typical and the cold corners
   * - as above, v2i span 23 units
     - 3.51 GHz, 253 mV
     - 2.90 GHz, 375 mV
     - not run
   * - tail cap 2.2 mA, v2i span 20 units
     - 3.49 GHz, 325 mV
     - 2.87 GHz, 440 mV
     - vb2 0.0998 V at slow_1p08V_110C
   * - as above, vts resistor half rsil, for a vts rising with temperature
     - 3.48 GHz, 369 mV
     - held still (common mode 0.83 V)
     - headroom rows met
   * - tail cap 2.2 mA, vts 3.2 kohm, M2 5 um fingers, span 19 units
     - 3.50 GHz, 329 mV
     - 2.89 GHz, 435 mV
     - vb2 0.14 V and 0.13 V, M1 0.206 V at slow_1p08V_m40C

The last line is built: the ring tails are capped at 2.2 mA, the common-mode
reference's resistor is 3.2 kohm, and M2 has 5 um fingers, which lowers its
gate-source voltage and keeps vb2 above 0.1 V where the common mode is low.
The window is narrow. M1's headroom at slow_1p08V_m40C wants the common mode
lower, and vb2 at slow_1p08V_110C and the ring's start at the top of tuning
there want it higher.

6.11 Two instance names used twice in the replica
-------------------------------------------------

The replica's start-up branch reused XSL and XSH, the names of the opened
loads' sinks. A plain ngspice run of such a subcircuit stops with an error
on the second instance; signoff renumbers every device of a cell, so its
runs were not affected. The start-up devices are now XUL to XUH, and a short
script run over every subcircuit under spice/ found no other name used twice.

7 Open failures
===============

The failures below are not fixed in this cut. Each stands on the pending
list with its best figure.

7.1 Frequency spread over mismatch
----------------------------------

Not measured on the second cut yet. ``make mismatch`` (30 seeds at both
tuning ends) is not built.

7.2 Output buffer bandwidth
---------------------------

The second c2c holds 50 % to 53.6 % duty from 0.3 GHz to 4.0 GHz at typical
(its own smoke bench) but gives fewer than ten cycles at 5.3 GHz at typical
and at the slow corners, the top of the ring span. Its third form is in
note 7.6.

7.3 Swing loop without gain at the slow corners
-----------------------------------------------

At slow_1p08V_m40C and slow_1p08V_110C the replica bench finds the swing
loop's gain below 1 at every frequency at one or both tuning ends, so the
loop does not hold the swing there and no phase margin exists to print. The
ring then runs with the swing that the tail current gives (913 mV at the
floor and 329 mV at the top at slow_1p08V_m40C, scratch tune bench).

The replica bench's operating point at slow_1p08V_m40C shows the cause. The
first stage's input pair on ol and oh has its sources at 0.40 V and its
drains at 0.46 V to 0.50 V, in triode, because the opened outputs sit at the
0.85 V common mode and the PMOS mirror takes 0.58 V from the 1.08 V supply.
The output must also sit near 0.42 V to turn on the second stage's PMOS
from its 2.2 mA cap device. One attempt has been made (replica bench, all
four corners): both input pairs at w=4u l=4u, for a larger gate-source
voltage at the same area, with the swing reference raised by 15 % to keep
its pair saturated. The ol and oh pair's sources fell to 0.31 V, but the
output side stayed in triode, and the loop gain stayed below 1 at both
tuning ends at slow_1p08V_m40C and at the top at slow_1p08V_110C. The
change was not kept.

The second attempt kept those input pairs and replaced the PMOS second
stage by an NMOS device (16u/0.5u) into a PMOS mirror feeding the tail
diode, with the inputs swapped for the sign and the start-up pull-down moved
to ground. The loop gain then stayed below 1 at both tuning ends at every
corner, typical included: at the floor at typ_1p20V_25C the first stage's
output sat at 0.47 V with the opened outputs 113 mV apart against a 73 mV
reference, its output-side devices near triode, while the NMOS still passed
0.94 mA of ring tail. The NMOS needs a larger gate-source voltage at its
current to sit inside the first stage's range. The change was not kept.

The third attempt replaced the first stage by a folded cascode: the same
pairs into PMOS folding sources (16u/2u, 50 uA) and cascodes (24u/0.5u), with
an NMOS mirror (16u/4u) at the output and the PMOS second stage kept. The
output then reaches 0.2 V and the pairs' drains sit 0.3 V above their
sources. On a scratch copy of the replica bench at all four corners the
first stage's gain rose from 12 to between 15 and 30, and the swing loop's
dc gain at the floor at slow_1p08V_m40C from 0.31 to 8.7. Two faults were
left. With the opened loads now held at the reference, the tail current at
the top of the range at slow_1p08V_m40C rose to 1.9 mA, near the 2.2 mA cap,
with M1's source-drain voltage at 0.158 V: M1 leaves saturation there, the
opened outputs stop parting as the tail current rises, and the loop gain
stayed between 0.1 and 0.3. A smaller reference (swing resistor of 4 um and
3.6 um for 5.6 um) brought the top back at slow_1p08V_110C but starved the
floor at slow_1p08V_m40C, where the ring, at 0.53 mA a stage, held still
(tune bench by ``signoff sim``). With 5.2 um, wider pairs (16u/2u) and an
8 um output mirror the floor there got 0.70 mA and the ring still held
still, while the plain first stage gives it 0.80 mA and it runs. The change
was not kept. The swing loop's
rows stay pending with these three attempts. A fixed reference difference
cannot serve both ends at the slow corners, because the opened loads'
resistance halves from the floor to the top while the stage's start-up
margin does not.

7.4 Extracted core stops at the top of tuning at the slow corners
-----------------------------------------------------------------

The tune bench on the extracted core (ring_core.toml, ``signoff sim``
before the clean-clone run) gives 1.56 GHz and 3.70 GHz at typ_1p20V_25C
against 1.32 GHz and 3.28 GHz on the schematic with its wire estimates, so
the estimates are pessimistic for frequency. At slow_1p08V_m40C and
slow_1p08V_110C the extracted ring oscillates at the floor (0.80 V and
0.74 V peak to peak) but at a tuning input of 1.0 V the start-up swing
decays to nothing within 7 ns. With the v2i span at 16 or 14 units instead
of 19 it still decays, at both corners, so the lower frequency alone does
not bring the loop gain back. The tail current there is what the swing loop
gives without gain (note 7.3), about 1 mA a stage, and the stages need more
at the top of the range. A third attempt doubled the swing loop's PMOS
second stage (XT2, 128 um), which raised the tails at slow_1p08V_m40C from
0.77 mA and 0.97 mA to 1.02 mA and 1.19 mA (replica bench) but left the
extracted ring still at the top at both slow corners, and brought M1's
headroom there down to 0.192 V. It was not kept. The tune rows on the
extracted core stay pending with these three attempts.

7.5 A mismatch seed that does not start at the floor
----------------------------------------------------

In ``make mismatch`` on commit 33fa5c1 the ring of seed 25 holds still at a
tuning input of 0.2 V, with stage 4's outputs 34 mV apart, and runs at
1.0 V. The frequency spread over the other 29 seeds (4.7 % at the floor)
is also about twice the target, so the floor, where I2 is smallest and the
stage gain least, is where mismatch in the loads tells most
(doc/sweeps.rst).

Seed 25 was then run alone: the tune bench's deck for another sample with
``.option seed=25``, held 60 ns to 150 ns after enable instead of 24 ns.
The ring does start, but slowly: the kick dies away within 10 ns and the
ring's own mode then grows over 40 ns to only 135 mV peak to peak at
1.30 GHz, in the right mode (135 degrees from stage 1 to stage 4). Its tail
line sits at 0.37 V against 0.47 V in seed 2 at the same time, so the swing
loop has set a far smaller tail current. Each opened replica load's sink
differs from the closed load's by an eighth of its current, so a threshold
mismatch in those quarter-scale M1s and sinks moves the regulated tail
current by several times its own share. Three changes were tried on seed
25 alone, each with the ring held 60 ns:

.. list-table::
   :header-rows: 1

   * - Change
     - Seed 25 at 0.2 V
   * - v2i floor 6 units for 5, span 18 for 19 (same ceiling)
     - 240 mV, 1.43 GHz
   * - v2i floor 7 units
     - 290 mV, 1.56 GHz
   * - floor 6 units and swing resistor 6.4 um for 5.6 um
     - 335 mV, 1.43 GHz

The last one cost the swing loop its crossing at the top at typ_1p20V_25C
and at both ends at slow_1p08V_110C (replica bench at all four corners) and
raised the floor at slow_1p08V_m40C to 1.81 GHz, and none of them was kept.

The replica was then drawn at half scale instead of a quarter (commit
17c7cb7), for a square root of two less mismatch in its M1s and sinks. In
``make mismatch`` on that commit seed 25 runs at 1.314 GHz at 0.2 V with
326 mV of swing, and every seed gives a figure (doc/sweeps.rst). The
replica bench gave the same headroom and loop figures as before at the four
locked corners, the tune bench 1.541 GHz to 3.500 GHz with 318 mV at
slow_1p08V_m40C and 1.280 GHz to 2.887 GHz at slow_1p08V_110C (2.892 GHz
before), and the supply current at typ_1p20V_25C rose from 12.05 mA to
12.63 mA (``signoff sim`` of each, one corner at a time). The spread over
the other seeds hardly moved, so the frequency and swing sigmas stay
pending.

7.6 Buffers and divider at the corner crossings
-----------------------------------------------

``make crossings`` on commit 33fa5c1 found the c2c short of bandwidth at
the top of the tuning range at slow_1p08V_m40C (3 cycles in 12 ns near 3.5
GHz), a locked corner that CI's duty row does not reach because its samples
run at typical only, and the divider dividing by 2.14 at ff, 1.08 V, 110 C
and by 3.54 at ss with fast passives, 1.08 V, 110 C.

At both hot crossings the divider's flip-flops lost their state while
toggling: their outputs settled at the balanced point, and the c2c behind
them, with no input, ran on its own at the rate the chip bench counted.
Both corners have low-end rppd, so the latch swing falls to about 0.32 V at
1.08 V and 110 C, and the clock pair runs near triode. slow_1p08V_110C, with
the same transistors and high-end resistors, divided correctly, so the load
resistance against the tail current decides it. The hold pair was widened
from 3 um to 5 um, for more gain in the hold loop. The divider smoke bench
then divides by exactly 4 at 1.1, 2, 3 and 4 GHz at both crossings and the
four locked corners (0.85 V input common mode, 0.33 V per side, and at
0.65 V to 0.78 V, where the chip bench shows the ring's stage 4), for
0.01 mA to 0.025 mA more divider current. The chip bench by ``signoff
sim`` at the two crossings gave ratios of 4.00002 and 3.99998. At 4 GHz,
1.02 V, 125 C with slow transistors and low-end resistors, outside the
specified range, the second flip-flop still fails.

The c2c's failure at the slow corners had two causes. At ss, 1.08 V and
-40 C an inverter biased at its own switching point has both devices near
threshold (3 uA through the 1.5/3 um first inverter), and the limiter gave
only about 0.5 V peak to peak at 3.5 GHz, with its tails at 0.12 V, which
could not switch it, so clk_out dropped cycles. A fourth limiter stage or
more limiter gain needed 1.7 mA to 1.9 mA. Separately, the old c2c's clock
became regular only 9 ns to 13 ns after enable while the duty bench counts
from 8 ns, which gave the 54 % to 56 % figures. A push-pull stage now sits
between the limiter and the coupling capacitor: its PMOS gate is held at a
bias mirrored from nbias and its NMOS gate at the stage output's mean, each
through its own coupling capacitor, so both devices carry 200 uA at rest at
every corner and the stage swings about 0.8 V. The inverters are wider
(4.5/9 um and 4/8 um), the coupling capacitor 96 fF, and the duty-loop
resistor 25 kohm, so that the loop settles within the bench's 8 ns. The
dummy load on prp went with the second coupling path. The c2c then takes
about 0.23 mA more while running and 16 uA less when squelched.

The duty bench by ``signoff sim``, on a scratch copy of commit 6718225
before and with the new c2c, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 0.2 V and 1.0 V
     - After, 0.2 V and 1.0 V
   * - typ_1p20V_25C
     - 52.34 %, 52.32 %
     - 50.17 %, 50.10 %
   * - slow_1p08V_m40C
     - 54.09 %, no figure (3 cycles)
     - 49.83 %, 51.55 %
   * - slow_1p08V_110C
     - 52.36 %, no figure (6 cycles)
     - 49.15 %, 50.40 %
   * - fast_1p32V_m40C
     - 51.49 %, 52.20 %
     - 51.48 %, 50.83 %
   * - slow_rcbcs_1p08V_110C (crossing)
     - 51.07 %, no figure (6 cycles)
     - 49.78 %, 50.57 %
   * - fast_rcwcs_1p32V_m40C (crossing)
     - 54.79 %, 56.02 %
     - 52.17 %, 53.35 %

In its own smoke bench (0.32 V differential, 0.85 V common mode) the new
c2c holds 48 % to 52 % from 0.27 GHz to 4.0 GHz at ss, -40 C, and to
3.7 GHz at ss, 110 C, where it fails at 4.0 GHz. The ring tops out at about
2.9 GHz there, so the chip is not affected, but the 5.3 GHz of the planned
span is not reached at the slow corners.

7.7 Supply shift at slow_1p08V_m40C
-----------------------------------

At slow_1p08V_m40C the frequency falls by 14 % from 1.08 V to 1.32 V at
tuning inputs of 0.2 V and 0.6 V, and by 2 % at 1.0 V. The stage common mode
is ground-referenced and rises only 52 mV with the supply, so at 1.08 V M1
has 0.22 V of source-drain voltage and runs near triode. Its lower output
resistance then holds the swing down (526 mV against 874 mV at 0.6 V) and
the ring runs faster. The tail current differs by 4 % between the two
supplies, so the swing loop is not the cause there. I2 moves by 8 % at the
floor, because each load's I_X source sits at a fixed ground-referenced
drain and its copy in the servo's reference does not.

Each attempt was a ``signoff sim`` of the supply bench at slow_1p08V_m40C on
a scratch copy. The figures are the shift at 0.2 V, 0.6 V and 1.0 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Shift
     - Cost
   * - none (commit 83b856c)
     - 14.3 %, 14.2 %, 2.3 %
     -
   * - common mode 25 mV lower (vts resistor 10 um for 12 um)
     - 6.5 %, 11.5 %, 3.6 %
     - tail and vb2 headroom
   * - M1 fingers 12.5 um for 10 um
     - 10.7 %, 10.0 %, 0.3 %
     - capacitance on x and out
   * - pair 48 um for 32 um, common-mode reference device to match
     - 7.9 %, 11.8 %, 3.4 %
     - 10 % of the top frequency
   * - both of the first two
     - 4.9 %, 7.9 %, 1.1 %
     - see below
   * - servo reference I_X taken through a copy of M3, so that its drain
       follows x; with the lower common mode
     - 7.3 %, 12.2 %, 4.1 %
     - I2 shift at the floor 2.9 % for 6.8 %
   * - all three of the above
     - 5.7 %, 8.5 %, 1.7 %
     -
   * - vts resistor 9.5 um, enable switches 64 um, M2 fingers 7 um, so
       that the tail drains and vb2 keep their rows with the lower common
       mode
     - 6.5 %, 12.8 %, 6.3 %
     - swing at 1.32 V up to 1.0 V

The lower common mode with the wider M1 meets the limit at this corner
(7.89 %), but it moves the other corners past their rows: at slow_1p08V_110C
the top of tuning falls to 2.755 GHz against 2.8 GHz (tune bench) and vb2 to
0.094 V against 0.1 V (replica bench), and the tail drains sit at 0.183 V to
0.186 V against 0.18 V. It was not kept. The last attempt freed half of
the 32 mV that the enable switch takes in every stage (held ring at 0.6 V,
1.08 V) and widened M2 for vb2, so that every headroom row held at all four
corners with a lower common mode (replica bench), but the wider M2 raised
the swing at 1.32 V to 1.0 V and the shift at 0.6 V stayed at 12.8 %. It
was not kept either. The stack of M1, pair, enable switch and tail does not
fit 1.08 V at ss and -40 C with margin on every device, and the supply
shift stays pending with these attempts. The swing at 1.32 V, which the
swing loop holds only through the opened loads' dc difference, is the
larger term at 0.6 V.

8 First-cut open failures
=========================

The failures below were seen on the first cut and are kept as they were
written.


The failures below are not fixed in this cut. Each stands on the pending
list with its best figure.

8.1 Frequency spread over mismatch
----------------------------------

Over ten mismatch samples at typ_1p20V_25C the startup bench gives 2.09 GHz
to 3.22 GHz at a tuning input of 0.6 V (sigma 0.34 GHz). The swing loop
compares the opened replica loads against a 36 mV reference, and the
quarter-scale M2 of those loads (one 2 um by 0.13 um finger) carries several
millivolts of threshold mismatch, so gm2 and with it the frequency follow the
offset. Larger error-amplifier devices (w=2u l=4u) did not change this. A
larger reference needs a larger current step between the opened loads, which
cuts M2 off at the low end of the tuning range (note 2.2).

8.2 Supply shift
----------------

The supply bench gives 47 % at typ_1p20V_25C against the 8 % limit. The
replica bench at 1.32 V shows the opened-load M2 current six times its value
at 1.08 V for the same swing reference, because the output conductance of M1
and of the sinks, which the swing loop reads as part of the load, moves with
the supply. I2 and with it gm1 and the load inductance then follow VDD.

8.3 Output buffer bandwidth
---------------------------

The c2c stops toggling above about 3 GHz at typical (its own smoke bench, 3.5
GHz and 5.0 GHz) while the ring reaches 3.6 GHz at typical and 4.5 GHz at
fast_1p32V_m40C. The duty bench fails in 12 of 20 mismatch samples for that
reason.

9 Third cut
===========

The notes below record what the third cut met. Each names the run that
showed it. Runs marked extracted simulate the ring core from its
merged-finger extraction (``make layout-merged``).

9.1 The benches damped the ring
-------------------------------

Every ring bench ran ``tran 2p ... 50n`` from a 20 us power-up, so once the
ring ran the truncation error let the step grow to about 27 ps, nine points
a period, and the gear integrator damped the ring. ngspice cannot change the
maximum step inside one transient, and a power-up at a 2 ps step would take
10 million steps. The benches now start from the operating point with en low
(the held ring, its bias settled, found from the guesses in
``benches/held_bias.inc``) and run the ring at a maximum step of 2 ps, a
hundredth of the period at 5 GHz (3 ps in the chip bench, whose ring runs at
a tuning input of 0.6 V). Each bench writes no waveform if the common-mode
or servo error at enable exceeds the powerup rows' limits, and the post
script fails a figure whose run took a step over a hundredth of the
measured period. At typ_1p20V_25C the operating point gave the same bias as
the 20 us power-up to 0.1 mV (tune bench of 549c848), and the tune bench
took 1.3 min against 1.1 min. At slow_1p08V_m40C the top of tuning read
3.62 GHz against 3.50 GHz with the old step. ``make step-check`` reruns tune
and supply at half the step at typ_1p20V_25C and slow_1p08V_m40C on the
extracted core. On commit 201999c no figure moved by more than 0.055 %
(section 3 of the sweep record).

9.2 Replica sinks at the wrong drain voltage
--------------------------------------------

The replica's sinks had their drains on the loads' outputs, about 0.87 V,
while the ring tails sit near 0.2 V, so at slow_1p08V_m40C the ring carried
0.744 mA where the replica set 0.968 mA. Each replica load now sits on copies
of the pair device (gate at the replica's common mode) and of the run switch,
at the ring's current density. The replica bench prints the ring's tail
current from the core's ground current less its y sinks, at the balanced
point with en high: 0.12 % to 0.21 % from the replica's at all four corners.

9.3 The stack at 1.08 V, ss, -40 C
----------------------------------

M1 carried I_tail/2 + I2 with a Vdsat of 0.249 V against 0.208 V of
source-drain voltage. The fixes were made in the order below, each measured
with the replica bench at slow_1p08V_m40C at a tuning input of 1.0 V (the
worst end); the margins are source-drain voltage less saturation voltage.

.. list-table::
   :header-rows: 1

   * - Step
     - M1 margin
     - Tail margin
     - Swing loop
   * - second cut, replica sinks mended
     - -0.038 V
     - 0.030 V
     - no crossing
   * - tail 128 fingers for 64
     - -0.038 V
     - 0.063 V
     - no crossing
   * - run switch 64 um for 32 um
     - -0.038 V
     - 0.079 V
     - no crossing
   * - M1 six fingers for four
     - 0.002 V
     - 0.079 V
     - no crossing
   * - common mode at VDD less M1's Vsg plus a follower's, follower
       biased from pbias
     - 0.069 V
     - -0.021 V
     - no crossing
   * - follower biased from a narrow copy of M1
     - 0.059 V
     - -0.016 V
     - no crossing

With the common mode referenced to ground, the headroom freed in the tail
went to the tail alone, and M1 took the whole supply change. With it
referenced to VDD less M1's headroom, M1 keeps its source-drain voltage over
supply, and the supply shift fell from 15.07 % to 3.78 % at slow_1p08V_m40C
(supply bench, schematic, on f19072b). The first follower sat on a fixed
pbias current, so VDD - vcm grew by 0.03 V from the floor to the top of
tuning and by more when hot; biased from a copy of M1 it follows M1's
current, and at typ_1p20V_25C every margin is 0.07 V or more and every loop
crosses. At the slow corners the stack still does not fit at the top of
tuning: the tail margin is -0.016 V at -40 C and -0.071 V at 110 C, vb2 is
0.061 V and 0.053 V, and the swing loop rails there because its first
stage, whose input sources now sit near the higher common mode, cannot turn
the tail driver on further (replica bench, schematic, f788311). Doubling
the tail driver (XT2) gave it the room back at typical and at the floor. The
three attempts on the common-mode reference and the tail driver are those in
the table from the fifth row on; the rows stay pending.

9.4 Coupling inside the loads
-----------------------------

In the second cut's layout x coupled 6.9 fF to y, s2 6.7 fF to y and x
2.0 fF to s2 in every load, most of it inside M2 and M3, whose full-length
source and drain contacts ran beside each other. The loads are redrawn with
x on the left beside the supply, out, s2 and y on the right with a grounded
shield between s2 and y, RY between the y and s2 resistor heads, and M2 and
M3 contacted over the middle 30 % and 40 % of each finger. The worst pair is
now 1.33 fF (``make -f layout/layout.mk layout-coupling``). A folded ring
(stages 1 and 2 over 4 and 3) was not drawn: with a stage 21.4 um wide and
79 um tall it would lengthen the 2 to 3 and 4 to 1 links to about 75 um.

9.5 Merged fingers read fast with ng
------------------------------------

Magic's netlist of the core has one device a finger and ran 2.8 times
slower than the schematic. Written with each set of parallel fingers as one
device of ng fingers, it ran 14 % fast (4.28 GHz against 3.73 GHz at the top
of tuning, typ_1p20V_25C), because the kit's model scales a fringe
capacitance by 1/ng: four 8 um fingers have 42.0 fF of gate capacitance,
and one w=32u ng=4 device 32.4 fF. Written as m copies of one finger it gave
Magic's figures to 0.2 % at the schematic's speed, and that form is the one
the sign-off simulates. The schematics use ng and so leave out part of that
fringe capacitance, but with their wire estimates they read 7 % slow at the
top of tuning (3.36 GHz against 3.61 GHz extracted, typ_1p20V_25C).

9.6 Power-on with en tied high: the bias-ready gate, taken out again
--------------------------------------------------------------------

The start kick fired only on a rising edge of en. With en tied high through
a 1 us supply ramp the ring ran in a slow wrong mode at 0.8 us, then held
still, and started late from residue alone (finding T6). The fix asked for
is a kick that fires when the bias is ready as well.

The first cut (not committed) was a block, ``bias_ready``, that holds an
internal ring_en (en and ready) at the core's enable, the c2c's bias switch
and the divider's bias switch, where ready is a latch set once an NMOS
window on the replica's closed output against its reference (oc against
vcm) and a PMOS window on the servo's summing node against its reference
(ysum against yref) have both held for a filter time of about 15 ns. The
power-on bench ramps VDD and ibias from 0 V over 1 us with en tied to VDD
through 50 ohm. At typ_1p20V_25C, on a working copy of commit 53247cb,
ring_en rose at 0.69 us with VDD at 0.84 V, while ysum and yref both sat
near 1 mV and oc within 10 mV of vcm: both windows are met in the dead
state of the loops, so the gate fired before the bias was up. With the
gate in, the tune bench at typ_1p20V_25C gave 1.590 GHz, 3.611 GHz and
712 mV, against 1.588 GHz, 3.607 GHz and 713 mV without it.

The change was then reviewed before a second cut (V rows of the review
table). The review found that a latch cleared only by the loss of supply
brings the fault back when it powers up set, after a dip that does not
reach 0 V, and when ibias drops and returns; that a slow ramp can meet both
windows a little above the common mode with M1 in triode; and that a window
that never closes at some corner or seed would stop the clock altogether,
where before it cost one figure.

Operating points of the held ring with the first cut in (DC runs of the
tune bench's circuit at typical, the three CI corners, sf_1p08V_m40C,
fs_1p08V_m40C and fs_1p32V_110C, tuning inputs 0.2 V and 1.0 V) gave two
figures for the second cut. yref sits at 35 mV to 40 mV at the floor of
tuning and 159 mV to 182 mV at the top, against about 1 mV in the dead
state. VDD less vcm is 0.23 V to 0.38 V at every one of them: with the
common mode referenced to VDD, vcm follows the supply down a ramp, so the
review's supply term (VDD at least 0.15 V above vcm) cannot see a low
supply.

The second cut (commits 99f5be4 and be7948b) adds a liveness term: a PMOS pair
compares yref with vfl, about 15 mV made by one pbias unit in a kit rppd
resistor, and two current comparisons follow it, each against one unit,
the second on a device that matches the pair's loads so that both switch
where the pair is balanced. Built first with the yref side copied against
half the tail, the term read alive with the supply at 0.5 V to 0.7 V,
because a starved pair passes no current on either side; it now copies the
vfl side, so a starved pair, or bias lines that carry nothing, read dead.
A first sizing with a 0.5 um wide unit and 0.5 um long loads switched near
35 mV instead of 15 mV: the narrow unit gave less than its share, and the
copy at another drain voltage than its diode gave more. While the term reads
dead it clears the latch, and the clear beats a long-channel keeper. The
gate reads alive and ready at the held ring's operating point at all seven
corners above and at both tuning ends, and at each of ten mismatch seeds of
the tune bench at typ_1p20V_25C (1.50 GHz to 1.64 GHz and 3.51 GHz to
3.65 GHz, signoff sim of the working copy that became commit 99f5be4).

The power-on bench runs in two parts (``benches/poweron.sp``): a run at a
5 ns maximum step finds when ring_en rises, and the same run again holds
its step under 1.9 ps from 20 ns before that time by a pulse source on a
node of its own, whose corners the solver must step on.
A 2 ps step over the whole ramp would take about 45 minutes a corner (100 ns
took 2.2 minutes at typical), longer steps than about 5 ns stopped the
solver in the loops' settling, and a maximum step cannot be changed inside
one run: resuming with ngspice's nostepsizelimit unset left steps of 229 ps,
and a stop and resume in the pulsed part let the step jump to the corners,
3.5 ps and 7.2 ps. The mode is judged 20 ns after ring_en rises, as the
review asked (V5); the loops' errors at that moment are printed beside it.
The first version of the bench started the fine steps 2 ns before the
gate's inputs were first all met and ran 70 ns past it. In ``make
crossings`` on commit 99f5be4 it gave no value at two corners: at
slow_rcbcs_1p08V_110C the inputs were met at 1.594 us but broke again within
the filter time, and ring_en had not risen by the end of the run; at
fast_rcwcs_1p32V_m40C the solver took steps of about 1e-20 s near 1.579 us,
which wrdata's default eleven digits wrote as equal times, and the reader
refused the record. The bench now keys on ring_en in its first run and
writes sixteen digits. signoff sim of the poweron bench with the gate of
commit 99f5be4 and the first version of the bench gave:

=============== ======== ======== =========== ==== ========== ========
corner          enable   cm error servo error mode full swing f
=============== ======== ======== =========== ==== ========== ========
typ_1p20V_25C   1.600 us 43.7 mV  0.003 mV    1    0.88 ns    3.36 GHz
slow_1p08V_m40C 2.027 us 25.2 mV  0.088 mV    1    0.88 ns    3.39 GHz
slow_1p08V_110C 1.684 us 99.9 mV  7.6 mV      1    2.85 ns    2.72 GHz
fast_1p32V_m40C 1.451 us 27.4 mV  0.27 mV     1    0.78 ns    3.69 GHz
=============== ======== ======== =========== ==== ========== ========

The frequency is read 20 ns to 32 ns after enable, while the loops still
settle, so it is not the settled frequency at a tuning input of 0.6 V
(2.44 GHz at typical). At slow_1p08V_110C the common-mode loop was still in
its overshoot when the gate fired (oc 100 mV from vcm and ysum 7.6 mV from
yref at enable): the windows held through the filter time while the loop
swung through them. The ring still started in its mode.

The clean-clone ``.ci/run`` of commit 7ec18fe, with the second cut in,
ended SIGNOFF FAIL in 35 minutes, and the gate was taken out of the product
again; its block, bench, script and tests stay in those two commits for the
next attempt. Three of its failures concern the gate:

- duty, typ_1p20V_25C sample 19: clk_out stayed at 1.19 V. At the held
  ring's operating point c3, an output of the window on ysum against yref,
  sat at 0.55 V, neither high nor low, so ready never rose and the ring
  never ran. The window's 0.6 um wide sources and its pair do not hold
  their edges against mismatch: the case of review row V3, which asked for
  a timeout and larger window devices.
- poweron, fast_1p32V_m40C: the first run, at a 5 ns maximum step, stopped
  with "timestep too small" at 1.449 us, as the gate fired. The bench's
  first version had stopped earlier, on the inputs being met, and passed.
- chip, typ_1p20V_25C: no code came out (done stayed low, code 0 against
  27.5 expected), while the ring ran at 2.75 GHz and divided by 4. This one
  was not the gate's: the same bench on commit 53247cb, without the gate,
  gave the same (design note 9.7).

The fourth failure was not the gate's either: the planted fault ring_uncrossed
was not caught, because since commit adac889 every bench simulates the ring
core from its extraction and the patch changed only the schematic. The
patch now drops the crossed return in the drawn core as well, and the
fault rebuilds the layout and its extraction.

Not built, then: the gate itself, with the ground-side supply term, the
timeout when a window never closes, window devices that hold against
mismatch, the slow ramps, dips and ibias steps of V1 and V2, the logic's
hold until ring_en (V6) and a bound on the gate's latency after the loops
settle. They stand in ``signoff/pending`` under ``poweron``. Two attempts
at the gate are recorded here; with ``en`` tied high through power-up the
ring's start is as in finding T6.

9.7 The chip bench read the code too early
------------------------------------------

Since the benches start from the held ring's operating point (design note
9.1), the chip bench ends at 425 ns and reads the code at 423 ns. At
typ_1p20V_25C, with the extracted core at 2.75 GHz, done had not risen by
then, and the code read 0 (signoff sim of the chip bench on commit 53247cb,
and the clean-clone run of 7ec18fe); at fast_1p32V_m40C, 3.23 GHz, it read
32 against 32.25. An Icarus run of the logic alone, with clk_div from 2.0
GHz to 4.0 GHz of ring frequency at 31 phases each against ref_clk and
rst_n released at 13 ns as in the bench, puts the rise of done at 415 ns,
425 ns or 435 ns: a window closes on a ref_clk edge, and the acknowledge
from the cclk domain takes one or two more edges by the phase. The bench
now runs to 450 ns and reads at 448 ns. In the clean-clone run of commit
ecf4bdc it read 28 against 27.48 expected (0.52 counts) at typ_1p20V_25C.

