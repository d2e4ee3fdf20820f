# Hanvoc

Hanvoc is a tunable CML ring oscillator IP on IHP SG13G2 (1.2 V MOS only) for
the clock-recovery loop of a 2.5 Gb/s transceiver. Four differential stages,
each an NMOS pair loaded by two cascoded flipped active inductors (CASFAI),
run near 2.5 GHz at a tuning input of 0.6 V. The tuning current sets the
current I2 of every load's M2: a servo turns the cascode gates (`va`) until
the mean of the eight loads' `y` nodes equals a reference load fed by the
V2I. A quarter-scale replica of the load holds the swing by setting the tail
current, and a slow loop holds the stage common mode, referenced to ground,
through the M2 gates (`vb2`). A CML to CMOS buffer drives `clk_out`, and a
static CML divide-by-4 clocks a SystemVerilog test-mode counter that a
production tester reads.

This is the second cut of the circuit. The ring core is drawn
(`layout/ring_core.tcl`) and passes DRC and LVS, but the whole-circuit rows
still run on its schematic with wire loads taken from its extraction.
`signoff/pending` lists every row that is not met, with its figure, and
every part not built yet.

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

The clean-clone `bash .ci/run` of commit b7ed315 (2026-12-23) ended SIGNOFF
PASS for `signoff/ring_core.toml` (the drawn core: DRC, LVS, extraction and
its two fixed-bias rows on the extraction) and SIGNOFF OPEN for
`signoff/hanvoc.toml`, with 15 of 30 rows passed and the planted fault
caught. It took 49 minutes, past the 30 minutes aimed at. All whole-circuit
figures come from the schematic, with wire loads taken from the core's
extraction. The failures of that run were:

- no value at slow_1p08V_m40C for swing, supply_shift, main_corners and
  replica_stability;
- powerup_settles at 132 mV (limit 50 mV) and m1_headroom at 0.192 V (limit
  0.2 V), both at slow_1p08V_m40C;
- the model, logic and flow rows, whose parts are not built.

The table below gives typical figures from `signoff sim` runs of the same
circuit before the clean-clone run (schematic with the extraction's wire
loads, typ_1p20V_25C).

| row | limit | figure | bench |
|---|---|---|---|
| tune_low | at most 2.3 GHz | 1.31 GHz | tune |
| tune_high | at least 2.8 GHz | 3.07 GHz (target 4.0 GHz) | tune |
| swing | at least 300 mV | 587 mV | tune |
| frequency at 0.6 V | 2.3 to 2.8 GHz (main_typical) | 2.57 GHz | startup |
| duty | 45 % to 55 % | 52.4 % nominal, 52.9 % in the CI report | duty |
| restart_mode, restart_stop (own) | 1, at most 5 mV | 1, 0.40 mV | restart |
| replica margins (swing, common mode, servo) | at least 45 deg | 104, 63, 62 deg at the floor; swing loop below unity gain at the top | replica |

`signoff/pending` gives every row that is not met, with its figure and
reason.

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
`make sim BENCH=tune CORNER=typ_1p20V_25C`.

## 4 Ports

The top-level ports of `hanvoc` are listed below. Digital inputs are CMOS
levels at VDD.

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |
| `ibias` | input | 50 uA into the pin, from a source at VDD |
| `vtune` | input | tuning voltage, 0.2 V to 1.0 V, gate input |
| `en` | input | ring enable, active high; while it is low the ring is held still and stays biased |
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
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and planted faults |
| `doc/` | design notes, design review table, bench run times |
