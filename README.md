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

The table below gives each row of the specification with its worst figure
over the corners and samples that its row names. Every figure comes from the
schematic with estimated wire loads, in the `bash .ci/run` of 2026-12-23 on
a clean clone of commit 0ee3507 (`signoff run signoff/hanvoc.toml`, report in
`build/signoff/hanvoc/`), which ended SIGNOFF OPEN in 23 minutes. Later
commits change only docs. The sign-off judges a
row that has mismatch samples on the typical samples only; the startup
figures at the other corners come from `make startup-corners`
(`signoff sim` once at each corner), and other corner figures from the
runs that the same bench made for its other rows.

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_typical | 2.3 to 2.8 GHz | 2.419 GHz | chip, typ_1p20V_25C | met |
| code | at most 1 count | 0.19 (code 24 at 2.419 GHz) | chip, typ_1p20V_25C | met |
| current | at most 14 mA | 9.70 mA | current, typ_1p20V_25C | met |
| main_corners | 3.99 to 4.01 | 4 | chip, every corner | met |
| startup_time | at most 20 ns | 0.66 ns worst of 10 samples; 0.46 to 0.96 ns at the other corners | startup | met |
| startup_mode | 1 | 1 in every sample and at every corner | startup | met |
| tune_low | at most 2.3 GHz | 2.05 GHz worst sample | tune, typ_1p20V_25C | no oscillation at 0.2 V at fast_1p32V_m40C |
| tune_high | at least 2.8 GHz | 2.39 GHz worst sample, 3.16 GHz nominal | tune, typ_1p20V_25C | 1.96 GHz at slow_1p08V_m40C |
| swing | at least 300 mV | 415 mV nominal, 208 mV worst sample | tune, typ_1p20V_25C | missed |
| supply_shift | at most 8 % | 62 % | supply, typ_1p20V_25C | missed |
| duty | 45 % to 55 % | 41.5 % to 64.2 %, 4 of 20 samples no value | duty, typ_1p20V_25C samples | missed |
| replica_stability | at least 45 deg | 69 deg | replica, typ_1p20V_25C | 6.8 deg at slow_1p08V_m40C |
| replica_cm_stability | at least 45 deg | 71 deg | replica, typ_1p20V_25C | no value at one end of fast_1p32V_m40C |
| powerup_settles (own) | at most 50 mV | 5.1 mV worst corner | powerup, every corner | met |
| vb2_headroom (own) | at least 0.1 V | 0.21 V | replica, typ_1p20V_25C | 0.078 V at slow_1p08V_110C |

The Verilog-A model, the logic bench, the reset test, the OpenROAD flow, the
phase-noise estimate and the layout are not built yet, so their rows have no
figure. `signoff/pending` gives the reason for every row above that is not
met.

## 3 Set-up

Two commands set up a fresh machine. The first runs the main job (installs
the Python packages, builds the logic from source, runs the tests and signs
off); the second runs the tests alone.

```
bash .ci/run
python3 -m pip install -r requirements.txt && make test
```

The machine must have ngspice with OSDI and XSPICE, Icarus Verilog, Yosys
with `read_slang`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff`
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
