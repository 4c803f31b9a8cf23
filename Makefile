PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rubato.toml
CORNER ?= tt
RUNS ?= build/runs

.PHONY: setup loop loop-whole test pytest signoff line detect closure-behavioural dr3 dr4 block bench clean mismatch-200 model replica-sweep jitter crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the main job: the closed loop on transistors at one corner
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# every test, as CI runs them
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Five bench runs at a time: with seven, the model bench's decks beside the lanes and code
# benches' decks ran the machine's 24 GB out of memory in two clean-clone CI runs.
SIGNOFF_JOBS ?= 5

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

line:
	$(MAKE) bench BENCH=line

detect:
	$(MAKE) bench BENCH=detect

closure-behavioural: setup
	$(PYTHON) bench/closure.py --mode cold --frequency 500e6 --folder $(RUNS)/closure

# block benches at one corner, recorded in doc/
block: setup
	$(SIGNOFF) sim bench/blocks/blocks.toml models --corner $(CORNER)
	$(PYTHON) bench/blocks/$(BLOCK).py build/models/$(CORNER).spice $(RUNS)/$(BLOCK)_$(CORNER)

dr3: setup
	$(SIGNOFF) sim bench/blocks/blocks.toml dr3 --corner $(CORNER)

dr4: setup
	$(SIGNOFF) sim bench/blocks/blocks.toml dr4 --corner $(CORNER)

clean:
	rm -rf build

# the whole transistor deck with the logic for a few cycles: its simulation rate
loop-whole: setup
	LOOP_WHOLE_CYCLES=20 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

model:
	$(MAKE) bench BENCH=model

# replica still with the period swept over a code step either side of the lock code's delay, 21
# periods of REPLICA_SEEDS seeds, on the tables of a model bench run at one corner
REPLICA_SEEDS ?= 32
replica-sweep: model
	$(PYTHON) bench/replica_sweep.py build/signoff/rubato.sim.model/spec/model/$(CORNER) --seeds $(REPLICA_SEEDS)

# row jitter is judged at ss_hot alone
jitter: setup
	$(SIGNOFF) sim $(CONFIG) jitter --corner ss_hot

# the mismatch rows on 200 samples at tt, beyond the 20 that CI runs; a lanes sample needs about 2.1 GB
MISMATCH_JOBS ?= 2
mismatch-200: setup
	$(SIGNOFF) sim $(CONFIG) taps lanes --corner tt --samples 200 -j $(MISMATCH_JOBS) --out build/signoff/mismatch-200

# band cover and overlap at the crossings of the supply, temperature and passive ranges (slow and
# cold, fast and hot at low supply, passives against transistors), bench crossings alone
crossings: setup
	$(SIGNOFF) sim signoff/rubato.toml crossings --corner tt
