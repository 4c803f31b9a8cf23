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
says otherwise. The line, loop, detect and harmonic figures come from the clean-clone CI run of
this revision (`.ci/run`, which runs `signoff run`); `signoff sim signoff/rubato.toml line
--corner X` runs made before it gave the same line figures. The loop figures come from the split run of the loop bench (a bisecting first-edge search on the
transistor line, a settling run on behavioural cells fitted at the corner with a 2 % frequency
step, and 32 reference cycles on transistors started in lock); the loop page says which figure
comes from which run. The model figures come from the phase-domain model on first-edge tables
measured on the schematic at -40, 25 and 125 C, with the one-cell half base and the previous bias
generator.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| band_cover | at least 4 codes | 8 | 9 | 5 | line |
| band_overlap | at least 4 codes | 93 | 97 | 86 | line |
| duty (stretch), 400 to 600 MHz | at most 3 % | 1.67 | 0.53 | 1.59 | line, replica on a continuous clock |
| band and lock code at 500 MHz | | 1, 61 | 0, 69 | 0, 79 | line |
| step at the lock code | 10 ps (plan) | 7.92 | 7.61 | 5.11 | line |
| lock_typical, lock | held (1) | 1 | 1 | 1 | loop |
| static_phase_error | at most 15 ps | 20.36 (drift 0.018) | 27.55 (drift 0.003) | 22.45 (drift 0.035) | loop, transistor run |
| power, lane lines excluded | at most 12 mW | 7.36 | (7.56) | (7.86) | loop, transistor run; the limit is at tt |
| model_match | at most 20 % | 0.5 (816 against 820 cycles) | 0.5 (816 against 820) | 0.4 (817 against 820) | loop, settling run with the 2 % step |
| first_edge | 0 wrong decisions | 0 of 12 | 0 of 12 | 0 of 12 | detect |
| harmonic | 0 wrong outcomes | 0 | | | harmonic (908 s): oor_hi at 1000 MHz, oor_lo at 300 MHz, no lock |
| replica_still | 0 changes | 0 | 0 | 1 | model (`make model`, outside CI) |
| ramp_lol | 0 flags | 0 | 0 | 0 | model |
| ramp_error | at most 25 ps | 21.55 | 21.70 | 21.42 | model |
| range | 0 errors | 0 of 202 | 0 of 202 | 0 of 202 | model |
| lock_time (stretch) | at most 600 cycles | 2820 | 2581 | 3157 | model, with BIAS_WAIT 96 |
| jitter | at most 3 ps rms | | 0.548 | | jitter (`make jitter`, outside CI), an estimate from simulated sensitivities and device noise |
| logic, logic_reset | 0 | 0, 0 | | | logic (no corner) |

The static error settles but is missed. The edge train deck (`bench/blocks/edge_train.py`) found its
cause: a starved output still lacks about 25 mV of its rail half a period after its edge, so the
running replica is about 30 ps faster than the main line's first edge from a line that stood
still. Finishing devices in the unit, gated by the other output, cut that to 6.0, 10.0 and 4.1 ps
at tt, ss_hot and ff_cold, and the loop at tt gave -6.31 ps with them, but they lower the span by
0.07 and were not run on the line and loop at ss_hot and ff_cold, so the cell does not carry them
yet (loop and delay unit failure notes). model_match is now met at every corner (0.5, 0.5 and
0.4 %). On the previous revision it was missed at tt (46.1 %), where the loop's settling run
stopped one code short of the machine's and settled in 561 cycles against 820 (loop page). The span (1.67 to 1.76 against 1.75 to 1.78) and the band ratios at ss_hot and ff_cold
are not met, and on the stiff bias the bank's major carries are small (at ss_hot not monotonic,
-0.9 ps at 15 to 16). These stand in `signoff/pending` with the failure notes.

The unit's half cell of base load is now one MIM cell to ground instead of two in series, so no
node floats and every operating point solves by Newton. That mended the model bench's -40 C start,
whose runs had sometimes fired a reference edge late. Without the transient fallback, the previous
bias generator showed a second DC solution at ff_cold (vbn near 8 V); this revision's bias
generator, with its filter resistors on res_high_po, solves at the physical point at every corner,
temperature and band (delay unit and bias generator failure notes). The bias generator also gets a
boost while it settles: to 0.5 % in 2.35 us after enable and 470 ns after a band change at ss_hot,
still against the plan's 300 and 150 ns, so the logic waits `BIAS_WAIT` = 221 and `BAND_WAIT` = 45
logic cycles and a cold start locks on logic edge 304 at 500 MHz (bias generator page).

The model bench still runs outside CI from `bench/long.toml` (`make model CORNER=tt`), because at
ff_cold one of its eight replica_still runs moves the replica code once; that miss is not analysed
yet, and the bank fault that the bench catches is out of the sign-off configuration too. The jitter
bench also runs outside CI (`make jitter`, about 50 minutes on one core).

Benches taps and lanes are built but run outside CI (`make mismatch`), because 20 samples of each
take hours here; their figures on the previous delay unit are in the mismatch page. The code latch,
the replica line register and the code-change bench are built at block level (`bench/blocks/blocks.toml`);
on their second attempt at tt the code settles within 0.87 ps, but the main line against the
running replica (22.33 ps) and the edge move on a code change (36.09 ps) are missed, so the lines
carry no code latch yet (see `signoff/pending` and the code latch page).

| figure | what it shows |
|---|---|
| `doc/figures/tuning_tt.png` | first-edge delay of the main line against code in each band, line bench at tt (schematic), made by `doc/figures/tuning_plot.py` |
| `doc/figures/lock_tt.png` | the loop bench's settling run at tt on the previous delay unit: code_main, code_rep and lock from a start three codes late, and the 2 % frequency step, made by `doc/figures/plots.py` |
| `doc/figures/phase_noise_ss_hot.png` | phase noise at the last tap by source, jitter bench at ss_hot on this revision's bias generator (an estimate from simulated sensitivities and device noise), made by `doc/figures/jitter_plot.py` |

## Sign-off

`signoff` is the project's sign-off tool and must be installed (it is on the machines this project runs
on, at `/usr/local/bin/signoff`). It runs the benches named in `signoff/rubato.toml` at the corners of the
locked limits file `signoff/rubato.limits.toml`, an unchanged copy of the specification's limits. Only a
report whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

On this revision `.ci/run` on a clean clone with an empty HOME took 65 minutes on eight cores and
ended SIGNOFF OPEN: the lock and both faults passed, 10 of 22 specification items passed, and every
failing item is on the pending list. That is over the 30 minutes aimed at (`ci_time` on the
pending list).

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
