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
says otherwise. They come from `signoff sim signoff/rubato.toml BENCH --corner X` runs of this
revision, one bench at one corner, made before its CI run; the CI run prints the same rows again.
The loop figures come from the split run of the loop bench (a bisecting first-edge search on the
transistor line, a settling run on behavioural cells fitted at the corner with a 2 % frequency
step, and 32 reference cycles on transistors started in lock); the loop page says which figure
comes from which run. The model figures come from the phase-domain model on first-edge tables
measured on the schematic at -40, 25 and 125 C.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| band_cover | at least 4 codes | 8 | 10 | 5 | line |
| band_overlap | at least 4 codes | 93 | 97 | 86 | line |
| duty (stretch), 400 to 600 MHz | at most 3 % | 1.63 | 0.53 | 1.55 | line, replica on a continuous clock |
| band and lock code at 500 MHz | | 1, 61 | 0, 69 | 0, 79 | line |
| step at the lock code | 10 ps (plan) | 8.08 | 7.78 | 5.14 | line |
| lock_typical, lock | held (1) | 1 | 1 | 1 | loop |
| static_phase_error | at most 15 ps | 20.21 (drift 0.019) | 30.34 (drift 0.005) | 19.90 (drift 0.035) | loop, transistor run |
| power, lane lines excluded | at most 12 mW | 7.37 | (7.62) | (7.98) | loop, transistor run; the limit is at tt |
| model_match | at most 20 % | 46.1 (561 against 820 cycles) | 19.1 (688 against 820) | 0.4 (817 against 820) | loop, settling run with the 2 % step |
| first_edge | 0 wrong decisions | 0 of 12 | 0 of 12 | 0 of 12 | detect |
| harmonic | 0 wrong outcomes | 0 | | | harmonic (1009 s): oor_hi at 1000 MHz, oor_lo at 300 MHz, no lock |
| replica_still | 0 changes | stopped | 0 | stopped | model |
| ramp_lol | 0 flags | stopped | 0 | stopped | model |
| ramp_error | at most 25 ps | stopped | 22.97 | stopped | model |
| range | 0 errors | stopped | 0 | stopped | model |
| lock_time (stretch) | at most 600 cycles | stopped | 3157 | stopped | model (`make model`, outside CI) |
| logic, logic_reset | 0 | 0, 0 | | | logic (10 replayed cases, 39,400 cycles; no corner) |

The loop holds lock at tt again. On the previous revision a running replica moved the idle main
line by 54 ps through the filtered bias, which was held only by the lines' gates, so the transistor
run read a decision wrong. The bias filter now has MIM capacitors of its own (block bench
`bias_activity` at tt: 7.3 ps), and the loop holds lock at every corner. The static error settles
but is missed (-20.21, -30.34 and -19.90 ps at tt, ss_hot and ff_cold): the running replica is
faster than the idle main line's first edge at the same code, which is not yet run down.
model_match is met at ss_hot and ff_cold and missed at tt, where the machine's replica code rests
one code above the loop's before the step and so makes one more move. The span (1.67 to 1.76 against 1.75 to 1.78)
and the band ratios at ss_hot and ff_cold are not met, and on the stiff bias the bank's major
carries are small (at ss_hot not monotonic, -0.9 ps at 15 to 16). These stand in `signoff/pending`
with the failure notes.

The model bench runs outside CI from `bench/long.toml` (`make model CORNER=tt`). On this
revision's bias filter some first-edge runs of its -40 C deck at tt and ff_cold start one reference
edge late, and the bench's own check stops it there ("stopped" above); at ss_hot it runs through,
and on the previous bias filter it met its four rows at every corner (model page). The bank fault
that it catches is therefore out of the sign-off configuration too. The jitter bench also runs
outside CI (`make jitter`), because it ran past its hour beside the other benches; it was not run on
this revision's bias filter. Its figure on the previous delay unit is in the jitter page (0.517 ps
rms at ss_hot, an estimate from simulated sensitivities and device noise).

Benches taps and lanes are built but run outside CI (`make mismatch`), because 20 samples of each
take hours here; their figures on the previous delay unit are in the mismatch page. The code latch,
the replica line register and the code-change bench are built at block level (`bench/blocks.toml`);
on their second attempt at tt the code settles within 0.87 ps, but the main line against the
running replica (22.33 ps) and the edge move on a code change (36.09 ps) are missed, so the lines
carry no code latch yet (see `signoff/pending` and the code latch page).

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
