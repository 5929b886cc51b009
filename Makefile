# Incufo: the main job is `make build`; CI runs `make test`.
CARGO_HOME ?= $(CURDIR)/.cargo-home
export CARGO_HOME
CARGO   ?= cargo
INCUFO  := target/release/incufo
CELLS   := cf1 cf2 cf3
JOBS    ?= 2
DESIGN  := build/cf/design.toml

.PHONY: build followers test unit views signoff-cf pending clean sat compliance bias equations gmid size model core core-sim biquad-sim level

$(INCUFO): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# gm/ID tables of the kit's 5 V devices from ngspice sweeps, JOBS runs at a time. They depend on
# the sweep's own code only, so a copy with its build (a planted fault's) does not sweep again.
GMID := build/gmid/.swept
$(GMID): src/gmid/sweep.rs src/gmid/table.rs | $(INCUFO)
	$(INCUFO) gmid --out build/gmid --jobs $(JOBS)
	touch $@

gmid: $(GMID)

# The followers sized from the tables and specs/cf_sizing.toml, with their headroom at ss, -40 C, 3.0 V.
size: $(GMID) $(INCUFO)
	$(INCUFO) size --out build

# The main job: every view of every follower from the sized design, their macromodels and the
# biquad's netlist, into build/.
build: size
	$(INCUFO) build --out build --sizes $(DESIGN)

# The followers' views alone: the build of a planted follower fault (signoff/cf.toml).
followers: size
	$(INCUFO) build --out build --sizes $(DESIGN) --followers-only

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
test: build core unit equations sat bias powerdown
	@rc=0; signoff run signoff/cf.toml || rc=$$?; signoff run signoff/biquad.toml || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

clean:
	rm -rf build

# Saturation margin of every device that must be saturated, at 3.0 V on the five processes at -40 and
# 125 C (schematic, JOBS runs at a time): the followers on their own fixture, then the bias cell and
# the followers inside the whole biquad, one run a point each; fails under 50 mV (DR-20).
sat: build
	$(INCUFO) sat --netlists build/netlist --work build/sat --sizes $(DESIGN) --jobs $(JOBS)

# Where each output's Rz falls under 5 Mohm above and below VREF (DR-16), at 3.0 V, -40 and 125 C, on
# the schematic. One process corner at a time, under a minute each, each in a folder of its own.
compliance:
	for c in tt ss ff sf fs; do \
	  signoff sim signoff/cf_compliance.toml compliance --schematic --corner $$c --samples 0 --at vdd=3.0 --at temp=-40,125 --out build/signoff/cf-compliance.$$c || exit 1; \
	done

# Quiescent current of every biased device against its design current (tt, 27 C, 3.3 V, schematic).
bias: build
	$(INCUFO) bias --netlists build/netlist --work build/bias --sizes $(DESIGN)

# Power-down on the schematic: every clamped net within 50 mV of its rail with EN low at tt 27 C
# 3.3 V, ss -40 C 3.0 V and ff 125 C 3.6 V, on the followers' fixture and on the whole biquad (the
# bias cell's clamped nets and each follower's), and every biased device cut (the followers' design
# notes, section Power-down).
.PHONY: powerdown
powerdown: build
	$(INCUFO) powerdown --netlists build/netlist --work build/powerdown --sizes $(DESIGN) --jobs $(JOBS)

# The biquad's equations on both specifications, checked against an ngspice run with ideal followers.
equations: $(INCUFO)
	$(INCUFO) equations specs/paper_example.toml --out build
	$(INCUFO) equations specs/onchip_1mhz.toml --out build

# The followers' macromodels at tt, 27 C, 3.3 V (schematic) are extracted by incufo build, which draws
# the core and the biquad from them, centring f0 at tt, 27 C, 3.3 V with the nodal model and then with
# up to two ngspice runs of the core (about 5 s each).
model: build

# incufo build writes the core with the biquad (netlist and drawing file); `incufo core` alone
# draws it again from a build's macromodels.
core: model

# The core's ac deck through signoff on the schematic at the three points of the model study. Not in
# make test: the biquad's rows belong to the whole biquad (stage 6), and signoff sim exits 1 on a missed
# row, so make goes on to the next point; read each run's "not measured" lines.
core-sim: core
	-signoff sim signoff/biquad_core.toml ac --schematic --corner tt --samples 0 --at temp=27 --at vdd=3.3
	-signoff sim signoff/biquad_core.toml ac --schematic --corner ss --samples 0 --at temp=125 --at vdd=3.0
	-signoff sim signoff/biquad_core.toml ac --schematic --corner ff --samples 0 --at temp=-40 --at vdd=3.6

# The biquad's ac bench through signoff on the schematic at the three points of the model study. Not in
# make test until the biquad is laid out (stage 9); read each run's "missed" and "not measured" lines.
biquad-sim: build
	-signoff sim signoff/biquad.toml ac --schematic --corner tt --samples 0 --at temp=27 --at vdd=3.3
	-signoff sim signoff/biquad.toml ac --schematic --corner ss --samples 0 --at temp=125 --at vdd=3.0
	-signoff sim signoff/biquad.toml ac --schematic --corner ff --samples 0 --at temp=-40 --at vdd=3.6

# The resistor-level study over the 45 points (45 extractions, about 430 s of ngspice: not in make test).
# It reads the outputs' compliance from the runs of make compliance, which must be of today's netlists.
level: core
	$(INCUFO) level --build build --work build/level --jobs $(JOBS)

# The biquad's ac bench at tt with the resistor and capacitor corners both high and both low, at the
# 45 points' temperatures and supplies (schematic, not in make test; signoff sim exits 1 on a missed row).
crossings: build
	-signoff sim signoff/biquad_crossings.toml ac --schematic --corner tt_rc_high --samples 0 --out build/signoff/crossings-high
	-signoff sim signoff/biquad_crossings.toml ac --schematic --corner tt_rc_low --samples 0 --out build/signoff/crossings-low
