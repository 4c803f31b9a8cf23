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

Every figure below comes from the schematic (no block is drawn yet) and from the clean-clone CI run of
this revision (`.ci/run`, which runs `signoff run`), at the three corners of the specification (tt 1.80 V
25 C, ss_hot 1.71 V 125 C, ff_cold 1.89 V -40 C) and 500 MHz unless a row says otherwise. The loop
figures come from the loop bench's split run: a first-edge search on the transistor main line, a settling
run on behavioural cells calibrated to the model bench's table at the corner with a 2 % frequency step,
and 32 reference cycles on transistors started in lock (loop page). The model figures come from the
phase-domain model on first-edge tables that the model bench measures on the schematic at -40, 25 and
125 C in the same run, and the ramp error from a table of the running replica that it measures at
the codes the ramps visit.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band_cover | at least 4 codes | 9 | 10 | 16 | line |
| band_overlap | at least 4 codes | 95 | 97 | 93 | line |
| duty (stretch), 400 to 600 MHz | at most 3 % | 1.24 | 0.52 | 0.90 | line, replica on a continuous clock |
| band and lock code | | 1, 62 | 0, 47 | 2, 72 | loop, 5, 6 and 5 first-edge runs |
| step at the lock code | 10 ps (plan) | 8.89 | 4.85 | 8.52 | line |
| lock_typical, lock | held (1) | 1 | 1 | 1 | loop |
| static_phase_error | at most 15 ps | 3.21 (drift 0.014) | 3.20 (drift 0.007) | 5.38 (drift 0.026) | loop, transistor run |
| power, lane lines excluded | at most 12 mW | 7.42 | (7.00) | (7.87) | loop, transistor run; the limit is at tt |
| model_match | at most 20 % | 0.1 (1011 cycles) | 14.6 | 0.1 | loop, settling run with the 2 % step |
| tap_spacing, 20 samples | at most 12 ps | 31.12 to 47.33 | | | taps |
| lane_skew, 20 samples | at most 30 ps | 1.53 to 20.03 | | | lanes |
| replica last-tap error, 20 samples | (DR22) | mean -1.35, sd 7.43 | | | taps |
| jitter | at most 3 ps rms | | 0.703 | | jitter, an estimate from simulated sensitivities and device noise |
| replica_still | 0 changes | 0 | 0 | 0 | model |
| replica_still_boundary | 0 changes | 0 | 0 | 0 | model, 80 runs within 0.6 ps of a code's delay, reference jitter alone |
| ramp_lol | 0 flags | 0 | 0 | 0 | model |
| ramp_error | at most 25 ps | 24.50 | 24.84 | 16.63 | model, running replica's table |
| range | 0 errors | 0 of 202 | 0 of 202 | 0 of 202 | model |
| lock_time (stretch) | at most 600 cycles | 3260 | 3612 | 3932 | model |
| first_edge | 0 wrong decisions | 0 of 12 | 0 of 12 | 0 of 12 | detect |
| harmonic | 0 wrong outcomes | 0 | | | harmonic: oor_hi at 1000 MHz, oor_lo at 300 MHz, no lock |
| logic, logic_reset | 0 | 0, 0 | | | logic, 16 cases (no corner) |
| bank_device_voltage | at most 1.95 V | 2.521 | 2.364 | 2.621 | bank, main line with codes applied as the logic applies them and running line |
| bank_node_excursion | at most 0.3 V | 0.721 | 0.654 | 0.731 | bank |

At the four crossings that the supply, temperature and passive ranges allow beyond the three
corners (slow and cold, fast and hot at low supply, and the passives against the transistors both
ways) the line's band sweeps give band_cover 7, 9, 4 and 14 codes and band_overlap 92 to 97 codes
(bench `crossings` in the clean-clone CI run of this revision, schematic, delay unit page). Bench
`crossings` judges them in CI as rows crossing_band_cover and crossing_band_overlap. With low
passives and heat the span is smallest, and a band's window there is narrower than the step
between bands, so band 2 is placed in the window of the fast crossing (bias generator page), and
the slow crossing meets the four codes exactly.

One binding row is missed. The tap spacing misses in every sample, chiefly at tap 0 to tap 1
(281.1 to 297.3 ps against a mean of 244.0 ps for the other pairs), because tap 0 is taken from the
input stage, whose sharp edge makes its tap buffer faster, and also because the pairs after it
spread by 4.4 ps between samples (mismatch page). It stands in `signoff/pending` with its cause.
The band ratios (1.08 to 1.13 against the plan's 1.11 to 1.12), the span of some bands (1.72 to
1.85 against the plan's 1.75 to 1.78) and the bias generator's settling (2.21 us after enable at
ss_hot against 300 ns) are also unmet there. The lock-time stretch row is missed
because the enable wait of 221 logic cycles, set from that settling, is 1,768 reference cycles on
its own.

Each unit has finishing devices that pull its outputs to their rails once the other output has
switched, so the replica, running on every reference edge, starts its edges near where the main
line's first edge starts from a line that stood still. In the loop bench's transistor run, started
in lock at the table's lock code, the static error is 3.2 to 5.4 ps. The ramp error, read from a
table of the running replica, meets its limit with 0.50 ps to spare at tt and 0.16 ps at ss_hot,
where the running replica is 8.5 to 14.2 ps faster than the main line's first edge in the model
bench's decks (model page).

The replica moves one code when the average of the search results leaves levels centred half a
code above its code by one code either way. The code that it takes at lock comes from an average
of a few results, so for 32 results after lock its levels lie a whole code outside its code, and
until its first move after that they are centred on the settled average (logic page). In the
model bench it holds still through 4,096 cycles at the lock points run at each corner: in the eight
runs of replica_still with 0.41 to 0.62 codes to spare, and in the 80 runs of
replica_still_boundary (2 ps rms reference jitter alone, periods within 0.6 ps of the lock code's
delay) with 0.074 to 0.195 codes to spare. Other lock points can move it. `make replica-sweep`
sweeps the period over a code step either side of that delay; with `REPLICA_SEEDS=96` (21 periods,
2,016 runs a corner) on the tables of the model bench runs in the clean-clone CI run of 5ec6286 it
moved the replica in one run at tt and one at ss_hot, and in none at ff_cold (model page, logic
failure notes); a run like those at a lock point that a row ran would fail that row. The model's
line noise and detector offset are set to the specification's 3 ps jitter limit and the plan's 3 ps
detector budget, as bounds.

The code latch and the replica line register are built at block level, and bench `code_change`
judges them in CI with rows of the project's own (main_replica at most 2 ps, code_change at most
15 ps, code_settling at most 1 ps). main_replica and code_change are met at tt and ff_cold and
missed at ss_hot, and code_settling is missed at every corner (2.29, 2.53 and 1.35 ps), so the lines
carry no code latch yet (see `signoff/pending` and the code latch page).

Bench `bank` holds the delay unit's bank to the operating range of the kit's 1.8 V devices, with
rows bank_device_voltage (at most 1.95 V across any two terminals) and bank_node_excursion (at most
0.3 V past a rail). Both are missed at every corner. A released divider middle node on `outp` is
left at ground under a high output when the logic changes codes, and it rests near vdd at the
operating point, so it swings from 0.73 V below ground to 0.65 V above vdd. The unit is not mended
on this revision (delay unit page and `signoff/pending`).

| figure | what it shows |
|---|---|
| `doc/figures/tuning_tt.png` | delay of the main line against code in each band, line bench at tt in the clean-clone CI run of this revision (schematic), made by `doc/figures/tuning_plot.py` |
| `doc/figures/lock_tt.png` | the loop bench's settling run at tt in the clean-clone CI run of this revision: code_main, code_rep and lock from a start three codes late, and the 2 % frequency step, made by `doc/figures/plots.py` |
| `doc/figures/phase_noise_ss_hot.png` | phase noise at the last tap by source, jitter bench at ss_hot in the clean-clone CI run of this revision (an estimate from simulated sensitivities and device noise), made by `doc/figures/jitter_plot.py` |

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machines this project runs
on, at `/usr/local/bin/signoff`). It runs the benches named in `signoff/rubato.toml` at the corners of the
locked limits file `signoff/rubato.limits.toml`, an unchanged copy of the specification's limits. Only a
report whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

On this revision (commit 5ec6286) `.ci/run` on a clean clone with an empty HOME took 48 min 26 s on
eight cores (five bench runs at a time; sign-off spec phase 2,838 s, faults 45 s) and ended SIGNOFF
OPEN: pytest passed 562 tests, the lock and all three faults passed, 20 of 30 specification items passed,
and every failing item is on the pending list. Every row of the specification built so far is judged
in it. Two later runs, of cb0ae1b and 6e3dadd, which change only documents, gave the same judged values
in 47 min 24 s and 58 min 6 s (spec phase 2,766 and 3,401 s; in the second the loop runs took 745 to
884 s and the code_change runs 773 to 816 s), so the time moves by minutes between runs of the same
code. That is over the 30 minutes aimed at (`ci_time` on the pending list). The memory in use,
read every 30 s over ten minutes of the earlier run of 5a4cc0e with seven bench runs at a time, reached
23.5 of the machine's 24.1 GB. The wall time of each bench in the run of 5ec6286, with its runs
beside each other (from the sign-off's command file of each run to its log):

| bench | runs | wall time of each run |
|---|---|---|
| line | 3 corners | 417 to 454 s |
| loop | 3 corners | 701 to 833 s |
| taps | 20 samples at tt | 59 to 110 s |
| lanes | 20 samples at tt | 84 to 183 s |
| jitter | ss_hot | 372 s |
| model | 3 corners | 480 to 494 s |
| detect | 3 corners | 215 to 341 s |
| harmonic | tt | 523 s |
| crossings | tt (the four crossings one after another) | 471 s |
| code_change | 3 corners, two decks at a time each | 630 to 670 s |
| logic | once | 6 s |
| bank | 3 corners, two decks at a time each | 200 to 226 s |
| faults | bank (bank_weights at tt), logic, divider | 45 s in all |

## Use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator, Icarus,
Yosys and the SKY130 kit under `$PDK_ROOT` installed):

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the closed loop at the typical corner (`signoff sim signoff/rubato.toml loop --corner tt`) |
| `make test` | installs the Python packages, runs pytest, then `signoff run` whole on each configuration in `signoff/`, five benches at a time (`SIGNOFF_JOBS`) |

Other targets: `make line`, `make detect`, `make model`, `make bench BENCH=name` (one bench at
`CORNER=tt`), `make jitter` (the jitter bench at ss_hot), `make mismatch-200` (benches taps and lanes on
200 samples at tt, beyond the specification's 20), `make replica-sweep` (bench `model`, then the replica still with the period swept over a code step
either side of the lock code's delay, `REPLICA_SEEDS` seeds at each of 21 periods),
`make closure-behavioural` (the cold start on
behavioural cells), `make dr3`, `make dr4` (detector offset and path offset runs) and
`make block BLOCK=name` (a block bench of `bench/blocks/`, for example `bias_gen`, `div8`, the
divider's count bench `div8_count` or the bank's upper-bit weights `bank_weights`, the last two
also the divider and bank faults' checks) and `make crossings` (bench `crossings` alone: the line's band sweeps at the four
crossings of the supply, temperature and passive ranges).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `cells/behavioural/` | behavioural stand-ins with the same ports |
| `netlist/` | the line and the core, above the leaf cells |
| `rtl/` | the logic and its d_cosim wrapper |
| `bench/` | sign-off benches (ngspice decks driven from Python), the lock search, the edge measurements |
| `bench/blocks/` | block characterisation decks and their configuration, run outside sign-off |
| `model/` | the phase-domain model |
| `tests/` | pytest tests and SystemVerilog test benches |
| `doc/` | reference manual, design review, failure notes |
| `doc/figures/` | plots and the scripts that make them |
| `signoff/` | sign-off configuration, locked limits and the pending list |
