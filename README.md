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

RESULTS_TABLE

Figures come from the schematic (no block is drawn yet). A row that is not met stands in
`signoff/pending` with its figure or its reason.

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
| `make test` | installs the Python packages, runs pytest, then `signoff run` whole on each configuration in `signoff/` |

Other targets: `make line`, `make detect` (one bench at `CORNER=tt`), `make closure-behavioural`
(the cold start on behavioural cells), `make dr3`, `make dr4` (detector offset and path offset runs).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `cells/behavioural/` | behavioural stand-ins with the same ports |
| `netlist/` | the line and the core, above the leaf cells |
| `rtl/` | the logic and its d_cosim wrapper |
| `bench/` | benches (ngspice decks driven from Python) and the edge measurements |
| `model/` | the phase-domain model |
| `tests/` | pytest tests and SystemVerilog test benches |
| `doc/` | reference manual, design review, failure notes |
| `signoff/` | sign-off configuration, locked limits and the pending list |
