# ============================================================================
# Makefile  Netlists, measurement tests, simulation and sign-off
# ============================================================================
CELLS    := mnmc_amp amp_bias_filter bias_mirror vcm_buffer cap_bank_shunt cap_bank_feedback driver_group rc_replica cal_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/addaf.toml
AMP      := signoff/amp.toml
GDS      := build/gds/mnmc_amp.gds
PYTHON   ?= python3

.PHONY: all netlists layout rules test unit signoff sim plot layout-plot blocks model-speed model-thd datasheet clean
all: netlists layout

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/netlist

# ----------------------------------------------------------------------------
# Amplifier layout, drawn by layout/mnmc_amp.py
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/mnmc_amp.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mnmc_amp.py
	test -s $(GDS)

rules: $(GDS)
	$(PYTHON) scripts/rule_check.py $(GDS)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(AMP)
	signoff run $(CONFIG)

test: netlists layout rules unit
	@echo "== pending (signoff/pending)"; cat signoff/pending; echo "=="
	signoff run $(AMP)
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Typical run and plots
# ----------------------------------------------------------------------------
# Both benches at once, each printing when it ends
sim: netlists layout
	signoff sim $(CONFIG) noise --corner tt > build/sim_noise.log 2>&1 & noise=$$!; \
	signoff sim $(CONFIG) ac --corner tt; ac=$$?; \
	wait $$noise; noise_status=$$?; cat build/sim_noise.log; \
	test $$ac -eq 0 && test $$noise_status -eq 0

plot: netlists layout
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot_ac.py build/signoff/addaf.sim.ac/spec/ac/tt doc/plots/ac_response_tt.png

layout-plot: $(GDS)
	$(PYTHON) scripts/plot_layout.py $(GDS) doc/plots/mnmc_amp_layout.png

# ----------------------------------------------------------------------------
# Model records outside CI, results in doc/results
# ----------------------------------------------------------------------------
MODEL_RUN := build/signoff/addaf.sim.model/spec/model/tt
THD_RUN   := build/signoff/addaf.sim.thd/spec

model-speed: netlists layout
	signoff sim $(CONFIG) model --corner tt
	{ echo "# written by make model-speed (scripts/model_extras.py speed) from the model bench at tt"; \
	  $(PYTHON) scripts/model_extras.py speed $(MODEL_RUN); } | tee doc/results/model_speed.txt

# Both at 1.08 V, the supply of the THD row
model-thd: netlists layout
	signoff sim $(CONFIG) model --corner tt --at vdd=1.08
	signoff sim $(CONFIG) thd --corner tt --at vdd=1.08
	$(PYTHON) scripts/model_extras.py thd $(MODEL_RUN)_vdd_1.08 --transistor-values $(THD_RUN)/values.csv

# Plots of doc/plots from a whole sign-off run (RUN=build/signoff/addaf)
RUN ?= build/signoff/addaf
datasheet:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc/plots

# ----------------------------------------------------------------------------
# Block testbenches, outside CI (make blocks CORNER=slow_cold)
# ----------------------------------------------------------------------------
CORNER ?= tt
blocks: netlists
	for deck in benches/blocks/*.sp; do scripts/run_block_bench.sh $$deck $(CORNER) || exit 1; done

clean:
	rm -rf build
