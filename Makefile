# delrung: netlists and layouts of the default design, tests and sign-off

DESIGN ?= design/dac12.toml
CARGO ?= cargo
PYTHON ?= python3
DELRUNG := target/release/delrung
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all netlist layout test unit-test signoff hand clean

all: netlist layout

$(DELRUNG): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(DELRUNG)
	$(DELRUNG) netlist --design $(DESIGN)

layout: $(DELRUNG)
	$(DELRUNG) tile --design $(DESIGN)

unit-test:
	$(CARGO) test --release --locked
	$(CARGO) bench --no-run --locked
	$(PYTHON) -m unittest discover -s tests/hand -p 'test_*.py'

# sign-off first, so that the hand checks read this run's figures
signoff: all
	signoff run signoff/dac12.toml

hand:
	$(PYTHON) tests/hand/switch_resistance.py build/signoff/dac12/spec/switch

test: unit-test
	$(MAKE) signoff; status=$$?; $(MAKE) hand || exit 1; exit $$status

clean:
	rm -rf build
