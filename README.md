# rubato

rubato is a harmonic-free all-digital delay-locked loop for SKY130 at 1.8 V. From a 400 to 600 MHz
forwarded clock it gives a serial receiver eight phases 45 degrees apart, and it broadcasts one control
word (a 2-bit band and a 7-bit code) to the delay line of every lane. It follows "A Low-Jitter
Harmonic-Free All-Digital Delay-Locked Loop for Multi-Channel Vernier TDC" (Sensors, 2022): coarse lock
from three tap detectors, a binary search with a locking and a tracking mode, and a replica line whose code
stays still while the main line tracks.

```
refclk ─► ref_buf ─► ck ─┬─► div8 (TSPC) ─► clk_logic ─► logic (SystemVerilog)
                         ├─► dff ─► launch ─► dff ─► arm            (one reference cycle apart)
                         ├─► main:    in_stage(launch) ─► unit 1 … unit 8, tap_buf on every tap
                         │              taps 5 6 7 8 ─► gate(launch) ─► pd fb ─┐
                         ├─► ref ×4:  in_stage ─► tap_buf ─► gate(arm) ─► pd ref┴► dff ×2 ─► logic
                         ├─► replica: in_stage ─► unit 1 … unit 8 ─► tap_buf ×9 ─► phase 0 … 8
                         └─► lanes:   in_stage ─► unit 1 … unit 8 ─► tap_buf ×9
bias_gen ─► vbn, vbp of the band ─► every line
logic ─► band, code_main ─► main line;   band, code_rep ─► replica and lanes
```

Every decision of the loop is a first-edge decision. The logic empties the main line, a flop on the falling
reference edge lets exactly one edge E0 into it, and a second flop one reference cycle later arms the
reference gates for E1. Each detector then holds whether its tap's first edge came before E1, that is
whether the tap delay is under one period, until the logic has read it. No earlier edge is ever in the line,
so no detector can see a harmonic. The replica line and the lanes run continuously on the replica code.

## Results

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim` of each bench
at each of the three corners (tt 1.80 V 25 C, ss_hot 1.71 V 125 C, ff_cold 1.89 V -40 C) on this
revision's circuits and benches, 500 MHz unless a bench says otherwise. The loop figures come from the
split run of the loop bench (line runs, a settling run on behavioural cells fitted at the corner, and
20 reference cycles on transistors started in lock); the loop page says why and which figure comes
from which run.

| row | limit | tt | ss_hot | ff_cold | bench and run |
|---|---|---|---|---|---|
| lock_typical, lock | held (1) | 1 | 0 | 1 | loop: settling run and transistor run |
| static_phase_error | at most 15 ps | 3.7 (tap 8 early) | 143 | 6.3 | loop: transistor run, replica tap 8 minus tap 0 minus one period |
| power, lane lines excluded | at most 12 mW | 5.45 | (4.88) | (6.05) | loop: transistor run; the limit is at tt |
| first_edge | 0 wrong decisions | 0 of 12 | 0 of 12 | 0 of 12 | detect |
| band_cover | at least 4 codes | -3 | -33 | 12 | line |
| band_overlap | at least 4 codes | 116 | 120 | 105 | line |
| duty (stretch) | at most 3 % | 1.21 | 0.49 | 0.87 | line |
| logic, logic_reset | 0 | 0, 0 | | | logic (RTL bench and Icarus reset test, no corner; the previous revision's CI run, same logic) |

At ss_hot no code of the fastest band brings the main line's first edge within one period (2.17 ns
at code 0 against 2 ns), so the loop cannot lock there; band_cover, lock and static_phase_error stand
in `signoff/pending` with these figures.

Rows not in the table (tap spacing, lane skew, jitter, the model's rows, harmonic, the logic's flow)
are not built yet and stand in `signoff/pending` with the cells and faults still to come. The line
step is 11.3 ps at tt and 15.4 ps at ss_hot against a budget of 10 ps (line bench).

| figure | what it shows |
|---|---|
| `doc/figures/tuning_tt.png` | first-edge delay of the main line against code, loop bench line run at tt (schematic) |
| `doc/figures/lock_tt.png` | the settling run at tt: code_main, code_rep and lock from a start three codes late |

The figures are made by `bench/plots.py` from the loop bench's run folder.

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machines this project runs
on, at `/usr/local/bin/signoff`). It runs the benches named in `signoff/rubato.toml` at the corners of the
locked limits file `signoff/rubato.limits.toml`, an unchanged copy of the specification's limits. Only a
report whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator, Icarus,
Yosys and the SKY130 kit under `$PDK_ROOT` installed):

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the closed loop at the typical corner (`signoff sim signoff/rubato.toml loop --corner tt`) |
| `make test` | installs the Python packages, runs pytest, then `signoff run` whole on each configuration in `signoff/`, four benches at a time (`SIGNOFF_JOBS`) |

Other targets: `make line`, `make detect`, `make bench BENCH=name` (one bench at `CORNER=tt`),
`make mismatch` and `make mismatch-200` (benches taps and lanes on 20 and 200 samples at tt, outside
CI), `make closure-behavioural` (the cold start on behavioural cells), `make dr3`, `make dr4`
(detector offset and path offset runs) and `make block BLOCK=name` (a block bench, for example
`bias_gen` or `div8`).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `cells/behavioural/` | behavioural stand-ins with the same ports |
| `netlist/` | the line and the core, above the leaf cells |
| `rtl/` | the logic and its d_cosim wrapper |
| `bench/` | benches (ngspice decks driven from Python), the edge measurements, and the configurations of the block and mismatch benches run outside sign-off |
| `model/` | the phase-domain model |
| `tests/` | pytest tests and SystemVerilog test benches |
| `doc/` | reference manual, design review, failure notes |
| `signoff/` | sign-off configuration, locked limits and the pending list |
