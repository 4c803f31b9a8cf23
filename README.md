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

Every figure below comes from the schematic (no block is drawn yet), at the three corners of the
specification (tt 1.80 V 25 C, ss_hot 1.71 V 125 C, ff_cold 1.89 V -40 C), 500 MHz unless a row
says otherwise. The line figures come from the clean-clone CI run of this revision; the others name
their run. The loop figures come from the split run of the loop bench (a bisecting first-edge search
on the transistor line, a settling run on behavioural cells fitted at the corner with a 2 % frequency
step, and 48 reference cycles on transistors started in lock); the loop page says which figure comes
from which run.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| band_cover | at least 4 codes | 8 | 9 | 9 | line (CI run) |
| band_overlap | at least 4 codes | 95 | 99 | 89 | line (CI run) |
| duty (stretch), 400 to 600 MHz | at most 3 % | 1.53 | 0.52 | 1.33 | line (CI run), replica on a continuous clock |
| band and lock code at 500 MHz | | 1, 60 | 0, 67 | 0, 82 | loop, first-edge search (CI run) |
| lock_typical, lock | held (1) | 0 | 1 | | loop, settling run (tt locks at 438.3 ns) and transistor run (one wrong decision at tt), CI run |
| static_phase_error | at most 15 ps | not settled (-13.07, moving 0.43 a cycle) | not settled (-25.94, moving 0.23 a cycle) | | loop, transistor run, CI run |
| power, lane lines excluded | at most 12 mW | 6.83 | (6.97) | | loop, transistor run, CI run; the limit is at tt |
| model_match | at most 20 % | step not settled | | | loop, settling run with the 2 % step, CI run |
| first_edge | 0 wrong decisions | 0 | 0 of 12 | | detect (tt: CI run; ss_hot: `signoff sim` on this revision outside CI) |
| harmonic | 0 wrong outcomes | 0 | | | harmonic (`signoff sim` on this revision outside CI, 930 s): oor_hi at 1000 MHz, oor_lo at 300 MHz, no lock |
| logic, logic_reset | 0 | 0, 0 | | | logic (10 replayed cases, 39,400 cycles; no corner) |

The loop does not hold lock at tt on this revision's delay unit, although it did on the previous
one. The main line's first edge in the whole core is about 54 ps faster than in the lone main-line
deck of the lock-code search (1973.5 against 2027.5 ps at band 1, code 63), most likely because the
filtered `vbn` and `vbp` move with the running replica in the core, so the transistor run reads one
decision wrong. The static error does not settle within the transistor run either (-13.07 ps over the
last 16 cycles, still moving 0.43 ps a cycle against 0.05), so the bench prints no settled figure.
These rows stand in `signoff/pending`, and the loop's failure notes say what was seen. Figures left
empty in the table were not finished when this revision was submitted (the CI run had the loop at
ff_cold and detect at ff_cold still running). The span (1.65 to
1.74 against 1.75 to 1.78), the band ratios at ss_hot and ff_cold (1.09 to 1.14 against 1.11 to
1.12) and the step at the lock code (11.8 to 18.1 ps as read on the drifting bias, against 10 ps)
are not met either (line bench, CI run).

Benches model and jitter are built but run outside CI from `bench/long.toml` (`make model
CORNER=tt`, `make jitter`), because on this machine a corner of the model bench takes longer than its
15 minutes and the jitter bench ran past its hour beside the other benches. Their figures on the
previous delay unit are in the model and jitter pages (jitter 0.517 ps rms at ss_hot, an estimate
from simulated sensitivities and device noise); on this revision they were not run to completion.

Benches taps and lanes are built but run outside CI (`make mismatch`), because 20 samples of each
take hours here; their figures on the previous delay unit are in the mismatch page. The code latch,
the replica line register and the code-change bench were built and are kept out of the lines until
their rows are met (see `signoff/pending`).

| figure | what it shows |
|---|---|
| `doc/figures/tuning_tt.png` | first-edge delay of the main line against code in each band, line bench at tt (schematic), made by `bench/tuning_plot.py` |
| `doc/figures/lock_tt.png` | the loop bench's settling run at tt on the previous delay unit: code_main, code_rep and lock from a start three codes late, and the 2 % frequency step, made by `bench/plots.py` |
| `doc/figures/phase_noise_ss_hot.png` | phase noise at the last tap by source, jitter bench at ss_hot on the previous delay unit (an estimate from simulated sensitivities and device noise), made by `bench/jitter_plot.py` |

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
| `make test` | installs the Python packages, runs pytest, then `signoff run` whole on each configuration in `signoff/`, five benches at a time (`SIGNOFF_JOBS`) |

Other targets: `make line`, `make detect`, `make bench BENCH=name` (one bench at `CORNER=tt`),
`make mismatch` and `make mismatch-200` (benches taps and lanes on 20 and 200 samples at tt, outside
CI), `make model` and `make jitter` (outside CI), `make closure-behavioural` (the cold start on behavioural cells), `make dr3`, `make dr4`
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
