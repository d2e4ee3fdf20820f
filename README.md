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

The clean-clone `bash .ci/run` of commit 79d4619 (2026-12-24, 14 minutes)
gave the figures below. Each is the worst over the corners run (over the ten
or twenty typical mismatch samples for a sampled row). The schematic figures
come from `signoff/hanvoc.toml`, with the drawn core's wire loads, and the
extracted figures from `signoff/hanvoc_extracted.toml`, on the ring core
extracted for capacitance. The startup and duty figures at the other three
corners come from `make other-corners` in the same run. The clean-clone
run of commit bae454b, with the same circuit and benches, gave the same
figures in 21 minutes.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| tune_low | at most 2.3 GHz | 1.372 GHz | typ_1p20V_25C, 10 samples (1.547 GHz at slow_1p08V_m40C) | schematic |
| tune_high | at least 2.8 GHz | 3.150 GHz | typ_1p20V_25C, 10 samples (2.939 GHz at slow_1p08V_110C) | schematic |
| swing | at least 300 mV | 330 mV | slow_1p08V_m40C | schematic |
| tune_low | at most 2.3 GHz | 1.56 GHz, 1.61 GHz; no value at the slow corners (missed) | typ, fast | extracted |
| tune_high | at least 2.8 GHz | 3.69 GHz, 3.87 GHz; the ring holds still at 1.0 V at the slow corners (missed) | typ, fast | extracted |
| swing | at least 300 mV | 638 mV, 624 mV; no value at the slow corners (missed) | typ, fast | extracted |
| startup_time | at most 20 ns | 1.13 ns | typ_1p20V_25C, 10 samples (0.64 ns to 1.30 ns at the other corners) | schematic |
| startup_mode | 1 | 1 | every corner | schematic |
| supply_shift | at most 8 % | 15.07 % (missed); 6.56 % at typical | slow_1p08V_m40C | schematic |
| duty | 45 % to 55 % | 49.35 % to 50.61 % | typ_1p20V_25C, 20 samples (49.1 % to 51.6 % at the other corners) | schematic |
| current | at most 14 mA | 13.07 mA | typ_1p20V_25C | schematic |
| code | at most 1 count | 0.56 counts | typ_1p20V_25C | schematic and logic |
| main_typical | 2.3 GHz to 2.8 GHz | 2.444 GHz | typ_1p20V_25C | schematic |
| main_corners | 3.99 to 4.01 | 4.0000 to 4.0001 | every corner | schematic |
| replica_stability | at least 45 deg | no value at slow_1p08V_m40C (missed); 93 deg to 126 deg elsewhere | every corner | schematic |
| replica_cm_stability | at least 45 deg | 62.6 deg | fast_1p32V_m40C | schematic |

The project's own rows gave: powerup_settles 1.17 mV, powerup_servo 0.55
mV, vb2_headroom 0.132 V, m1_headroom 0.208 V, tail_headroom 0.209 V,
opened_m2_on 9.2 uA, servo_stability 62.8 deg, restart_mode 1 and
restart_stop 0.42 mV, all met; bias_loop_crossings 2 and i2_supply 8.6 %
were missed. The model, logic and flow rows have no bench yet. The planted
fault `ring_uncrossed` was caught. In the same run `signoff/ring_core.toml`
passed DRC, LVS, extraction (999 fF of wiring), its three rows on the core
alone at fixed typical bias (2.98 GHz, 491 mV, 44.5 deg between stages) and
the planted layout fault `layout_uncrossed`. Every miss stands on
`signoff/pending` with its reason.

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
| `en` | input | ring enable, active high; while it is low the ring is held still and stays biased. The start kick fires on its rising edge: raise `en` after VDD and `ibias` are in range and the bias has settled (the powerup bench reads it settled 4 us after a 0.2 us ramp); with `en` tied high through power-up the ring may start late or in a wrong mode (pending) |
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
