# ============================================================================
# Makefile  Netlists, measurement tests, simulation and sign-off
# ============================================================================
CELLS    := mnmc_amp bias_mirror vcm_buffer cap_bank_shunt cap_bank_feedback range_trim_driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/addaf.toml
PYTHON   ?= python3

.PHONY: all netlists test unit signoff sim plot blocks clean
all: netlists

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/netlist

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: netlists unit
	@echo "== pending (signoff/pending)"; cat signoff/pending; echo "=="
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Typical run and plots
# ----------------------------------------------------------------------------
sim: netlists
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) noise --corner tt

plot: netlists
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot_ac.py build/signoff/addaf.sim.ac/spec/ac/tt doc/plots/ac_response_tt.png

# ----------------------------------------------------------------------------
# Block testbenches, outside CI (make blocks CORNER=slow_cold)
# ----------------------------------------------------------------------------
CORNER ?= tt
blocks: netlists
	for deck in benches/blocks/*.sp; do scripts/run_block_bench.sh $$deck $(CORNER) || exit 1; done

clean:
	rm -rf build
