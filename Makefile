# delrung: netlists and layouts of the default design, tests and sign-off

DESIGN ?= design/dac12.toml
CARGO ?= cargo
PYTHON ?= python3
DELRUNG := target/release/delrung
LAYOUT_DIR ?= build/layout
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

SWITCH_TABLE := tests/fixtures/switch_table.toml
SIZE := $(DELRUNG) size --input design/sizing.toml --switch-table $(SWITCH_TABLE) --threads 4

.PHONY: all netlist layout guard-ring size size-check switch-table test unit-test signoff hand predictions characterise-vrefh clean

all: netlist layout

$(DELRUNG): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(DELRUNG)
	$(DELRUNG) netlist --design $(DESIGN)

layout: $(DELRUNG)
	$(DELRUNG) tile --design $(DESIGN) --out $(LAYOUT_DIR)

# cells whose outermost tap ring must enclose every resistor body; the
# tiler spaces ring contacts at most 10 um apart, so one missing shows
RING_CELLS := unit_res leg
RING_GAP_UM := 10.5

guard-ring: layout
	@status=0; for cell in $(RING_CELLS); do \
	  echo "$$cell:"; $(PYTHON) checks/guard_ring.py $(LAYOUT_DIR)/$$cell.gds --top $$cell --max-gap $(RING_GAP_UM) || status=1; \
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
	LAYOUT_DIR=$(LAYOUT_DIR) DESIGN=$(DESIGN) $(PYTHON) -m unittest discover -s tests/guard_ring -p 'test_*.py'

# sign-off first, so that the hand checks read this run's figures
signoff: all
	signoff run signoff/dac12.toml

HAND_SWITCH := $(PYTHON) tests/hand/switch_resistance.py build/signoff/dac12/spec/switch
HAND_LEG := $(PYTHON) tests/hand/leg_resistance.py build/signoff/dac12/spec/leg
HAND_WIRE := $(PYTHON) tests/hand/leg_wire.py $(LAYOUT_DIR)/leg.wires build/signoff/dac12/netlists/leg.spice

# the linearity bench's tt curve read back by delrung, against what the bench printed
LINEARITY_TT := build/signoff/dac12/spec/linearity/tt
SECOND_LINEARITY := $(DELRUNG) linearity $(LINEARITY_TT)/curve.txt --limits signoff/dac12.limits.toml --against $(LINEARITY_TT)/run.log

# delrung's predictions against this run's ngspice figures. The dac12
# schematic holds the schematic leg switch, so the switch bench is run again
# on that. The switch table, taken on our own extraction of the drawn cell,
# is held to the switch bench on signoff's extraction.
SPEC_RUNS := build/signoff/dac12/spec
SCHEMATIC_SWITCH := build/signoff/dac12.sim.switch/spec/switch
PREDICT_CURVE = $(DELRUNG) predict curve --corner $(1) --switch $(SCHEMATIC_SWITCH)/$(1)/run.log --against $(SPEC_RUNS)/linearity/$(1)/curve.txt
PREDICT_SAMPLE := $(DELRUNG) predict sample $(SPEC_RUNS)/linearity/tt_sample_1 --corner tt --init build/signoff/dac12/spice
PREDICT_SWITCH = $(DELRUNG) predict switch --corner $(1) --against $(SPEC_RUNS)/switch/$(1)/run.log --schematic $(SCHEMATIC_SWITCH)/$(1)/run.log
PREDICT_CURRENT := $(DELRUNG) predict current --corner ff_cold --switch $(SCHEMATIC_SWITCH)/ff_cold/run.log \
	--against $(SPEC_RUNS)/supply/ff_cold/run.log --currents $(SPEC_RUNS)/supply/ff_cold/current.txt

predictions:
	signoff sim signoff/dac12.toml switch --schematic
	@status=0; \
	$(call PREDICT_CURVE,tt) || status=1; \
	$(call PREDICT_CURVE,ss_cold) || status=1; \
	$(PREDICT_SAMPLE) || status=1; \
	$(PREDICT_CURRENT) || status=1; \
	$(call PREDICT_SWITCH,tt) || status=1; \
	$(call PREDICT_SWITCH,ss_hot) || status=1; \
	exit $$status

# the linearity bench with VREFH below VDD, as characterisation outside CI
# (review R3). The rows hold at VREFH = VDD only, and the inl row misses at
# ss_cold and 1.2 V, so the target does not take signoff's status but checks
# that every run printed its figures at its own VREFH.
VREFH_RUNS := build/signoff/dac12.sim.linearity/spec/linearity
characterise-vrefh: netlist
	-signoff sim signoff/dac12.toml linearity --schematic --samples 0 --corner tt,ss_cold --at vrefh=1.2,1.5
	@for run in tt_vrefh_1.2 tt_vrefh_1.5 ss_cold_vrefh_1.2 ss_cold_vrefh_1.5; do \
	  grep -qx "vrefh_v = $${run##*_}" $(VREFH_RUNS)/$$run/run.log && grep -q '^inl_lsb = ' $(VREFH_RUNS)/$$run/run.log \
	    || { echo "characterise-vrefh: $$run printed no figures at VREFH = $${run##*_} V"; exit 1; }; \
	done

# every hand check runs, and any that fails fails the target
hand:
	@status=0; \
	$(HAND_SWITCH) || status=1; \
	$(HAND_LEG) || status=1; \
	$(HAND_WIRE) || status=1; \
	$(SECOND_LINEARITY) || status=1; \
	$(MAKE) predictions || status=1; \
	exit $$status

# a hand check that fails must stand in signoff/pending as a listed miss
test: unit-test size-check guard-ring
	$(MAKE) signoff; status=$$?; \
	$(HAND_SWITCH) || { grep -q '^delrung:check:switch_hand ' signoff/pending && echo "hand check: a listed miss"; } || exit 1; \
	$(HAND_LEG) || exit 1; \
	$(HAND_WIRE) || exit 1; \
	$(SECOND_LINEARITY) || exit 1; \
	$(MAKE) predictions || exit 1; \
	exit $$status

clean:
	rm -rf build
