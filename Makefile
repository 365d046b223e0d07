# gamutphase: netlists, benches and tests.  `make carrier` is the main job, `make test` passes the tests.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/gamutphase.toml
PYTHON   ?= python3

.PHONY: all setup netlist carrier test unit signoff wake-sweep ring-range lock-range clean

all: netlist

# Python packages the product code and its tests import.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, else some runs exit 1 with no netlist (empty HOME in CI).
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# The main job: the search and the locked run of the whole circuit at the typical corner.
carrier: setup netlist
	signoff sim $(CONFIG) carrier --corner tt

# The tests: unit tests of the measurement code, then the whole sign-off (its last line is the
# verdict; only SIGNOFF PASS is signed off, SIGNOFF OPEN means every miss is on signoff/pending).
test: setup netlist unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "--- signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run $(CONFIG)

# Moves the en edge across one reference period in 8 steps at every corner (recorded in
# docs/wake-sweep.txt, failures too; not in CI: 40 carrier runs).
wake-sweep: setup netlist
	signoff sim $(CONFIG) carrier --corner tt,slow,slow_cold,fast,fast_cold --samples 0 \
	  --at en_step=0,1,2,3,4,5,6,7 | tee docs/wake-sweep.txt

# The ring group's block benches (benches/ring.toml): free-running range, steps, fine and start-up.
ring-range: netlist
	signoff sim benches/ring.toml ring_range --corner slow,slow_cold,fast,fast_cold,tt -j 2 \
	  --out build/signoff/ring-range | tee build/ring-range.txt

# Lock range of the ring with injgen, detuned +/-2 % both ways, slow_cold and fast_cold first (review
# finding F3); recorded in docs/lock-range.txt, failures too (about 5 CPU-minutes a corner).
lock-range: netlist
	signoff sim benches/ring.toml ring_lock --corner slow_cold,fast_cold,tt,slow,fast -j 2 \
	  --out build/signoff/lock-range | tee docs/lock-range.txt

clean:
	rm -rf build spec
