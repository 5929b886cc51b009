# Incufo: the main job is `make build`; CI runs `make test`.
CARGO_HOME ?= $(CURDIR)/.cargo-home
export CARGO_HOME
CARGO   ?= cargo
INCUFO  := target/release/incufo
CELLS   := cf1 cf2 cf3

.PHONY: build test unit views signoff-cf pending clean sat bias equations

$(INCUFO): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# The main job: every view of every cell from its built-in specification, into build/.
build: $(INCUFO)
	$(INCUFO) build --out build

unit:
	$(CARGO) test --release --locked

# Committed views are rebuilt from the generator; signoff's [[rebuilt]] compares them.
views: build
	mkdir -p views/netlist views/lef
	cp build/netlist/cf*.spice views/netlist/
	cp build/lef/cf*.lef views/lef/

signoff-cf: build
	signoff run signoff/cf.toml

pending:
	@echo "== signoff/pending: every unmet row and unbuilt part"
	@cat signoff/pending

# The open items are printed also when signoff fails; make test then exits with signoff's status.
test: unit build equations sat bias
	@rc=0; signoff run signoff/cf.toml || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

clean:
	rm -rf build

# Least saturation margin of each follower's devices at the plan's headroom point (no row reads it).
sat: build
	signoff sim signoff/cf_sat.toml sat --schematic --corner ss --samples 0 --at vdd=3.0 --at temp=-40

# Quiescent current of every biased device against its design current (tt, 27 C, 3.3 V, schematic).
bias: build
	$(INCUFO) bias --netlists build/netlist --work build/bias

# The biquad's equations on both specifications, checked against an ngspice run with ideal followers.
equations: $(INCUFO)
	$(INCUFO) equations specs/paper_example.toml --out build
	$(INCUFO) equations specs/onchip_1mhz.toml --out build
