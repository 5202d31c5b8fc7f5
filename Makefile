# delrung: netlists and layouts of the default design, tests and sign-off

DESIGN ?= design/dac12.toml
CARGO ?= cargo
PYTHON ?= python3
DELRUNG := target/release/delrung
LAYOUT_DIR ?= build/layout
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

SWITCH_TABLE := tests/fixtures/switch_table.toml
SIZE := $(DELRUNG) size --input design/sizing.toml --switch-table $(SWITCH_TABLE) --threads 4

.PHONY: all netlist layout decks bias-study guard-ring size size-check switch-table test unit-test signoff hand full-sweeps predictions wires planted characterise-vrefh characterise-linearity clean

all: netlist layout

$(DELRUNG): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(DELRUNG)
	$(DELRUNG) netlist --design $(DESIGN)

layout: $(DELRUNG)
	$(DELRUNG) tile --design $(DESIGN) --out $(LAYOUT_DIR)

# the short-form decks and ibias's mirror and tempco decks, written from the
# design (tests/shortform.rs and tests/bias.rs hold the committed decks to this)
decks: $(DELRUNG)
	$(DELRUNG) shortform decks --design $(DESIGN) --out benches
	$(DELRUNG) bias decks --design $(DESIGN) --out benches

# the bias study into build/, which must give the committed report and pick
# the design's core and resistor (doc/bias.md)
BIAS_STUDY := build/studies/bias
bias-study: $(DELRUNG)
	$(DELRUNG) study bias --design $(DESIGN) --threads 4 --runs $(BIAS_STUDY) --out $(BIAS_STUDY).md
	diff -u doc/bias_study.md $(BIAS_STUDY).md

# cells whose outermost tap ring must hold every poly resistor, as many as
# the tiler drew; the tiler spaces ring contacts at most 10 um apart, so
# one missing shows
RING_CELLS := unit_res leg
RING_GAP_UM := 10.5

guard-ring: layout
	@status=0; for cell in $(RING_CELLS); do \
	  echo "$$cell:"; $(PYTHON) checks/guard_ring.py $(LAYOUT_DIR)/$$cell.gds --top $$cell \
	    --resistors $(LAYOUT_DIR)/$$cell.resistors --max-gap $(RING_GAP_UM) || status=1; \
	done; exit $$status

# the design point and its report
size: $(DELRUNG)
	$(SIZE)

# the sizing rerun into build/ must give the committed design point and report
size-check: $(DELRUNG)
	$(SIZE) --design build/sizing/dac12.toml --report build/sizing/sizing.md
	diff -u design/dac12.toml build/sizing/dac12.toml
	diff -u doc/sizing.md build/sizing/sizing.md

# the leg switch drawn, extracted and simulated over the sizing grid, at every corner
switch-table: $(DELRUNG)
	$(DELRUNG) characterise switch --out $(SWITCH_TABLE) --threads 7

# the guard-ring tests mutate this design's layouts
unit-test: layout
	$(CARGO) test --release --locked
	$(CARGO) bench --no-run --locked
	$(PYTHON) -m unittest discover -s tests/hand -p 'test_*.py'
	$(PYTHON) -m unittest discover -s tests/wires -p 'test_*.py'
	LAYOUT_DIR=$(LAYOUT_DIR) DESIGN=$(DESIGN) $(PYTHON) -m unittest discover -s tests/guard_ring -p 'test_*.py'

# sign-off first, so that the hand checks read this run's figures
signoff: all
	signoff run signoff/dac12.toml

# The low state's listed miss (delrung:check:switch_hand in signoff/pending)
# is 30.1 % at most over the hand figure; while that row stands the check
# takes the low state up to 31 % above, and anything else fails it.
SWITCH_LISTED = $$(grep -q '^delrung:check:switch_hand ' signoff/pending && echo --listed r_low_ohm:31)
HAND_SWITCH := $(PYTHON) tests/hand/switch_resistance.py $(SWITCH_LISTED) build/signoff/dac12/spec/switch
HAND_LEG := $(PYTHON) tests/hand/leg_resistance.py build/signoff/dac12/spec/leg
HAND_WIRE := $(PYTHON) tests/hand/leg_wire.py $(LAYOUT_DIR)/leg.wires build/signoff/dac12/netlists/leg.spice
# every ibias output over the mirror bench's samples, since signoff's row
# takes one output a sample (signoff/pending), and IBN0 against its hand figure
HAND_MIRROR := $(PYTHON) tests/hand/mirror.py build/signoff/dac12/spec/mirror

# Full sweeps of every code on the schematic, outside signoff run: tt and two
# tt samples, ss_cold and ff_hot, and the supply at ff_cold. The dac12
# schematic holds the schematic leg switch, so the switch bench is run
# again on that.
SPEC_RUNS := build/signoff/dac12/spec
FULL := build/signoff/full
FULL_SAMPLES := $(FULL)/samples/spec/linearity_full
FULL_CORNERS := $(FULL)/corners/spec/linearity_full
FULL_SUPPLY := $(FULL)/supply/spec/supply_full
SCHEMATIC_SWITCH := $(FULL)/switch/spec/switch

full-sweeps:
	@mkdir -p $(FULL); status=0; \
	signoff sim signoff/dac12.toml linearity_full --schematic --samples 2 --corner tt --out $(FULL)/samples > $(FULL)/samples.txt 2>&1 & samples=$$!; \
	signoff sim signoff/dac12.toml linearity_full --schematic --samples 0 --corner tt,ss_cold,ff_hot --out $(FULL)/corners > $(FULL)/corners.txt 2>&1 & corners=$$!; \
	signoff sim signoff/dac12.toml supply_full --schematic --samples 0 --corner ff_cold --out $(FULL)/supply > $(FULL)/supply.txt 2>&1 & supply=$$!; \
	signoff sim signoff/dac12.toml switch --schematic --out $(FULL)/switch > $(FULL)/switch.txt 2>&1 || status=1; \
	for job in $$samples $$corners $$supply; do wait $$job || status=1; done; \
	cat $(FULL)/samples.txt $(FULL)/corners.txt $(FULL)/supply.txt $(FULL)/switch.txt; exit $$status

# the full sweep's tt curve read back by delrung, against what the bench printed
SECOND_LINEARITY := $(DELRUNG) linearity $(FULL_CORNERS)/tt/curve.txt --limits signoff/dac12.limits.toml --against $(FULL_CORNERS)/tt/run.log

# delrung's predictions against the full sweeps. The switch table, taken on
# our own extraction of the drawn cell, is held to the switch bench on
# signoff's extraction.
PREDICT_CURVE = $(DELRUNG) predict curve --corner $(1) --switch $(SCHEMATIC_SWITCH)/$(1)/run.log --against $(2)/$(1)/curve.txt
PREDICT_SAMPLE := $(DELRUNG) predict sample $(FULL_SAMPLES)/tt_sample_1 --corner tt --init $(FULL)/samples/spice
PREDICT_SWITCH = $(DELRUNG) predict switch --corner $(1) --against $(SPEC_RUNS)/switch/$(1)/run.log --schematic $(SCHEMATIC_SWITCH)/$(1)/run.log
PREDICT_CURRENT := $(DELRUNG) predict current --corner ff_cold --switch $(SCHEMATIC_SWITCH)/ff_cold/run.log \
	--against $(FULL_SUPPLY)/ff_cold/run.log --currents $(FULL_SUPPLY)/ff_cold/current.txt

# the short form's rebuild in this sign-off run against the full sweep of the
# same schematic, on every code
SHORT_VS_FULL = $(DELRUNG) shortform against --rebuilt $(SPEC_RUNS)/linearity/$(1)/curve.txt --full $(2)/$(1)/curve.txt

predictions: full-sweeps
	@status=0; \
	$(call PREDICT_CURVE,tt,$(FULL_CORNERS)) || status=1; \
	$(call PREDICT_CURVE,ss_cold,$(FULL_CORNERS)) || status=1; \
	$(PREDICT_SAMPLE) || status=1; \
	$(PREDICT_CURRENT) || status=1; \
	$(call PREDICT_SWITCH,tt) || status=1; \
	$(call PREDICT_SWITCH,ss_hot) || status=1; \
	$(SECOND_LINEARITY) || status=1; \
	for run in tt ff_hot; do echo "short form against the full sweep, $$run:"; $(call SHORT_VS_FULL,$$run,$(FULL_CORNERS)) || status=1; done; \
	for run in tt_sample_1 tt_sample_2; do echo "short form against the full sweep, $$run:"; $(call SHORT_VS_FULL,$$run,$(FULL_SAMPLES)) || status=1; done; \
	exit $$status

# The short form on stand-ins with shared rails and bus (review E4): the
# fixed cases of tests/cases/wires put into this run's dac12 schematic, each
# fitted with its wires, and the end-pinned 2 ohm case swept over every code
# at tt and ff_hot (tests/wires/run.py). Four ngspice runs at once; the two
# full sweeps take about 5 minutes each.
WIRES := build/wires
wires: $(DELRUNG)
	$(PYTHON) tests/wires/run.py $(SPEC_RUNS) $(WIRES) --jobs 4

# own checks against planted errors (tests/planted), after make wires
planted: $(DELRUNG)
	CARGO=$(CARGO) tests/planted/run.sh $(SPEC_RUNS) $(FULL) $(WIRES)

# the linearity bench with VREFH below VDD, as characterisation outside CI
# (review R3). The rows hold at VREFH = VDD only, and the inl row misses at
# ss_cold and 1.2 V, so the target does not take signoff's status but checks
# that every run printed its figures at its own VREFH.
VREFH_RUNS := build/signoff/dac12.sim.linearity/spec/linearity
characterise-vrefh: netlist
	-signoff sim signoff/dac12.toml linearity --schematic --samples 0 --corner tt,ss_cold --at vrefh=1.2,1.5
	@for run in tt_vrefh_1.2 tt_vrefh_1.5 ss_cold_vrefh_1.2 ss_cold_vrefh_1.5; do \
	  grep -qx "vrefh_v = $${run##*_}" $(VREFH_RUNS)/$$run/post.log && grep -q '^inl_lsb = ' $(VREFH_RUNS)/$$run/post.log \
	    || { echo "characterise-vrefh: $$run printed no figures at VREFH = $${run##*_} V"; exit 1; }; \
	done

# The short form against full sweeps of the same netlist, outside CI, on the
# stand-in for the extracted dac12 until dac12 is drawn: the schematic with
# signoff's extracted leg switch in every leg, at tt and ff_hot, every code
# within 0.02 LSB (doc/shortform.md). Four ngspice runs at once; the full
# sweeps take about 45 minutes each. Then make wires on this target's own
# schematic runs: the stand-ins with shared rails and bus. The supply row
# has no value until ibias is built, so its run's status is not taken, but
# the run must print its window.
STANDIN := build/standin
STANDIN_CORNERS := tt ff_hot
characterise-linearity: netlist
	signoff extract signoff/dac12.toml leg_switch
	signoff sim signoff/dac12.toml linearity --schematic --samples 0 --corner tt,ff_hot --out $(STANDIN)/schematic_short
	signoff sim signoff/dac12.toml linearity_full --schematic --samples 0 --corner tt,ff_hot --out $(STANDIN)/schematic_full
	-signoff sim signoff/dac12.toml supply --schematic --samples 0 --corner ff_cold --out $(STANDIN)/schematic_supply
	@grep -q '^window_pct = ' $(STANDIN)/schematic_supply/spec/supply/ff_cold/post.log \
	  || { echo "characterise-linearity: the supply run at ff_cold printed no window"; exit 1; }
	@status=0; pids=; for c in $(STANDIN_CORNERS); do \
	  $(PYTHON) studies/shortform/standin.py $(STANDIN)/schematic_full/spec/linearity_full/$$c $(STANDIN)/full_$$c & pids="$$pids $$!"; \
	  $(PYTHON) studies/shortform/standin.py $(STANDIN)/schematic_short/spec/linearity/$$c $(STANDIN)/short_$$c \
	    --post 'target/release/delrung shortform linearity --run "$$SIGNOFF_DIR"' & pids="$$pids $$!"; \
	done; for p in $$pids; do wait $$p || status=1; done; \
	for c in $(STANDIN_CORNERS); do echo "stand-in at $$c:"; \
	  $(DELRUNG) shortform against --rebuilt $(STANDIN)/short_$$c/curve.txt --full $(STANDIN)/full_$$c/curve.txt || status=1; \
	done; \
	mkdir -p $(STANDIN)/spec && ln -sfn ../schematic_short/spec/linearity $(STANDIN)/spec/linearity \
	  && ln -sfn ../schematic_supply/spec/supply $(STANDIN)/spec/supply || status=1; \
	$(MAKE) wires SPEC_RUNS=$(STANDIN)/spec WIRES=$(STANDIN)/wires || status=1; \
	exit $$status

# every hand check runs, and any that fails fails the target
hand:
	@status=0; \
	$(HAND_SWITCH) || status=1; \
	$(HAND_LEG) || status=1; \
	$(HAND_WIRE) || status=1; \
	$(HAND_MIRROR) || status=1; \
	$(MAKE) wires > build/wires.txt 2>&1 & wires=$$!; \
	$(MAKE) bias-study > build/bias_study.txt 2>&1 & study=$$!; \
	$(MAKE) predictions || status=1; \
	wait $$wires || status=1; cat build/wires.txt; \
	wait $$study || status=1; cat build/bias_study.txt; \
	$(MAKE) planted || status=1; \
	exit $$status

# every hand check must pass; the switch check's listed miss is named above
test: unit-test size-check guard-ring
	$(MAKE) signoff; status=$$?; \
	$(HAND_SWITCH) || exit 1; \
	$(HAND_LEG) || exit 1; \
	$(HAND_WIRE) || exit 1; \
	$(HAND_MIRROR) || exit 1; \
	$(MAKE) wires > build/wires.txt 2>&1 & wires=$$!; \
	$(MAKE) bias-study > build/bias_study.txt 2>&1 & study=$$!; \
	$(MAKE) predictions || exit 1; \
	wait $$wires; w=$$?; cat build/wires.txt; [ $$w = 0 ] || exit 1; \
	wait $$study; b=$$?; cat build/bias_study.txt; [ $$b = 0 ] || exit 1; \
	$(MAKE) planted || exit 1; \
	exit $$status

clean:
	rm -rf build
