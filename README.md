# Hanvoc

Hanvoc is a tunable CML ring oscillator IP on IHP SG13G2 (1.2 V MOS only) for
the clock-recovery loop of a 2.5 Gb/s transceiver. Four differential stages,
each an NMOS pair loaded by two cascoded flipped active inductors (CASFAI),
run near 2.5 GHz at a tuning input of 0.6 V. The tuning current sets the
current I2 of every load's M2: a servo turns the cascode gates (`va`) until
the mean of the eight loads' `y` nodes equals a reference load fed by the
V2I. A half-scale replica of the load, on copies of the pair device and run
switch, holds the swing by setting the tail current, and a slow loop holds
the stage common mode through the M2 gates (`vb2`), referenced to VDD less
the headroom of M1 (a follower biased from a narrow copy of M1). A CML to
CMOS buffer drives `clk_out`, and
a static CML divide-by-4 clocks a SystemVerilog test-mode counter that a
production tester reads.

This is the third cut of the circuit. The ring core is drawn
(`layout/ring_core.tcl`) and passes DRC and LVS in `signoff/ring_core.toml`.
Every bench of `signoff/hanvoc.toml`, its mismatch samples included,
simulates the ring core from its extraction, written with parallel fingers
merged (`make layout-merged`), which signoff matches to the schematic. The
ring benches start from the held ring's operating point and run the ring at
a maximum step of a hundredth of its shortest period. `signoff/pending`
lists every row that is not met, with its figure, and every part not built
yet.

## 1 Block diagram

The signal path is drawn below.

```
 ibias ──► bias ──► nbias, pbias, vref
 vtune ──► v2i ──► I_V/4 ──► va_servo ──► va  (cascode gates, 8 loads + replica)
               └─► I_V/4 ──► vbx (I_X = 0.75 I_V in each load)
 ring y nodes ──► ysum ──┘
 replica ──► tailg (tails of ring_core, 4)   replica ──► vb2 (M2 gates)

 en ────► ring_core ── stage 4 ──► c2c ─────────────► clk_out   (CMOS, 50 fF)
                    ── stage 2 ──► div4 ──► c2c ────► clk_div   (f/4, CMOS)
                    ── stages 1, 3 ──► dummy loads              │
 ref_clk, win[1:0], test_en, rst_n ──► test_counter ◄──────────┘ ──► code[11:0], done
```

Every analog block is one hand-written SPICE subcircuit under `spice/`, and the
logic is `rtl/test_counter.sv`. The ring core's layout is drawn by one Magic
script from the kit's device generators.

## 2 Results

The clean-clone `bash .ci/run` of commit e39be6f (2026-12-26, 41.4
minutes on 8 cores, over the 30 minutes aimed at) ended SIGNOFF OPEN for
`signoff/hanvoc.toml`, with every failure on `signoff/pending`, and SIGNOFF
PASS for `signoff/ring_core.toml`. It gave
the figures below. Each is the worst over the corners run (over the ten or
twenty typical mismatch samples for a sampled row), and every one comes from
benches that simulate the ring core from its extraction and the other blocks
from their schematics. The startup and duty figures at the other three
corners come from `make other-corners` in the same run. Later commits
change only documentation.

| row | limit | figure | corner |
|---|---|---|---|
| tune_low | at most 2.3 GHz | 1.651 GHz (1.505 GHz to 1.651 GHz over the samples) | typ_1p20V_25C, 10 samples |
| tune_high | at least 2.8 GHz | 3.508 GHz (3.508 GHz to 3.688 GHz over the samples) | typ_1p20V_25C, 10 samples |
| swing | at least 300 mV | 646 mV (646 mV to 713 mV) | slow_1p08V_110C |
| startup_time | at most 20 ns | 1.03 ns; 0.85 ns to 1.34 ns at the other corners | typ_1p20V_25C, 10 samples |
| startup_mode | 1 | 1 | every corner |
| supply_shift | at most 8 % | 7.77 % (2.12 % to 7.77 %) | slow_1p08V_110C |
| duty | 45 % to 55 % | 49.38 % to 50.59 %; 49.1 % to 51.8 % at the other corners | typ_1p20V_25C, 20 samples |
| current | at most 14 mA | 13.80 mA | typ_1p20V_25C |
| code | at most 1 count | 0.52 counts | typ_1p20V_25C |
| main_typical | 2.3 GHz to 2.8 GHz | 2.748 GHz | typ_1p20V_25C |
| main_corners | 3.99 to 4.01 | 4.0000 | every corner |
| replica_stability | at least 45 deg | 93.1 deg to 102.2 deg | every corner |
| replica_cm_stability | at least 45 deg | 53.9 deg | slow_1p08V_m40C |

The project's own rows gave: powerup_settles 1.15 mV, powerup_servo 0.56 mV,
m1_headroom 0.237 V, m1_saturation 0.059 V, tail_tracking 0.19 %,
opened_m2_on 9.7 uA, servo_stability 61.2 deg, restart_mode 1 and
restart_stop 0.29 mV, all met. Missed, and on the pending list with the
reasons of design note 9.3: vb2_headroom 0.053 V, tail_headroom 0.139 V,
tail_saturation -0.071 V and bias_loop_crossings 1, all at the top of
tuning at the slow corners, and i2_supply 6.0 %. The model, logic and flow
rows have no bench yet. The planted fault `ring_uncrossed` was caught
(startup_mode 0 in all ten samples). In the same run
`signoff/ring_core.toml` passed DRC, LVS, extraction (1233 fF of wiring),
its three rows on the core alone at fixed typical bias (2.82 GHz, 472 mV,
44.7 deg between stages) and the planted layout fault `layout_uncrossed`.

With `en` tied high through power-up the ring's start is not assured: a
gate that fires the start kick once the bias is ready was built and taken
out again (design note 9.6), and stands on the pending list.

## 3 Set-up

Two commands set up a fresh machine. The first runs the main job (installs
the Python packages, builds the logic from source, runs the tests and signs
off); the second runs the tests alone.

```
bash .ci/run
python3 -m pip install -r requirements.txt && make test
```

The machine must have ngspice with OSDI and XSPICE, Icarus Verilog, Yosys
with `read_slang`, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff`
command. `signoff` is the project's sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on `signoff/pending`.

While designing, one bench runs at one corner with
`make sim BENCH=tune CORNER=typ_1p20V_25C`. `make mismatch` (30 mismatch
seeds of the tune bench), `make crossings` (the ring benches at seven
corner crossings of the specification's ranges) and `make step-check` (tune
and supply at half the maximum step) run outside CI, and their records are
in the sweep record (`doc/sweeps.rst`). `make -f layout/layout.mk
layout-coupling` prints the coupling capacitances inside the drawn loads.

## 4 Ports

The top-level ports of `hanvoc` are listed below. Digital inputs are CMOS
levels at VDD.

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |
| `ibias` | input | 50 uA into the pin, from a source at VDD |
| `vtune` | input | tuning voltage, 0.2 V to 1.0 V, gate input |
| `en` | input | ring enable, active high; while it is low the ring is held still and stays biased. The start kick fires on its rising edge: raise `en` after VDD and `ibias` are in range and the bias has settled. The bias loops read settled 4 us after a 0.2 us ramp (powerup bench), but `vref`, the V2I's reference, settles through its filter (0.36 Mohm and 7.4 pF, a time constant of 2.7 us), more slowly at the slow corners, so the frequency at a given tuning input still moves after that and a frequency or code read then is not the final one. With `en` tied high through power-up the ring may start late or in a wrong mode (pending) |
| `test_en` | input | powers the divider and its buffer |
| `clk_out` | output | ring clock, CMOS |
| `clk_div` | output | ring clock divided by 4, to the test-mode logic |

The logic (`test_counter`) takes `clk_div`, `ref_clk` (100 MHz), `win[1:0]`,
`test_en` and `rst_n`, and gives `code[11:0]` and `done`. Over a window of 16
reference cycles the code is f_ring / 100 MHz, 25 at 2.5 GHz.

## 5 Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block |
| `rtl/`, `synth/` | test-mode logic, its d_cosim wrapper and its Yosys script |
| `benches/` | ngspice testbenches, one a row of the specification |
| `scripts/` | waveform measurements and the gate-netlist writer |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the mismatch and corner-crossing sweeps outside CI |
| `layout/` | the ring core's Magic script and its make file |
| `tests/` | pytest tests, their cases and planted faults |
| `doc/` | design notes, design review table, bench run times |
