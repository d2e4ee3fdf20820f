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

6 Open failures
===============

The failures below are not fixed in this cut. Each stands on the pending
list with its best figure.

6.1 Frequency spread over mismatch
----------------------------------

Over ten mismatch samples at typ_1p20V_25C the startup bench gives 2.09 GHz
to 3.22 GHz at a tuning input of 0.6 V (sigma 0.34 GHz). The swing loop
compares the opened replica loads against a 36 mV reference, and the
quarter-scale M2 of those loads (one 2 um by 0.13 um finger) carries several
millivolts of threshold mismatch, so gm2 and with it the frequency follow the
offset. Larger error-amplifier devices (w=2u l=4u) did not change this. A
larger reference needs a larger current step between the opened loads, which
cuts M2 off at the low end of the tuning range (note 2.2).

6.2 Supply shift
----------------

The supply bench gives 47 % at typ_1p20V_25C against the 8 % limit. The
replica bench at 1.32 V shows the opened-load M2 current six times its value
at 1.08 V for the same swing reference, because the output conductance of M1
and of the sinks, which the swing loop reads as part of the load, moves with
the supply. I2 and with it gm1 and the load inductance then follow VDD.

6.3 Output buffer bandwidth
---------------------------

The c2c stops toggling above about 3 GHz at typical (its own smoke bench, 3.5
GHz and 5.0 GHz) while the ring reaches 3.6 GHz at typical and 4.5 GHz at
fast_1p32V_m40C. The duty bench fails in 12 of 20 mismatch samples for that
reason.
