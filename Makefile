# ============================================================================
# Makefile                         shelfbiquad set-up, demo and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/shelfbiquad.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all setup demo test unit logic-bench layout-rules signoff typical-code plots model flow decision-noise cal-noise load-sweep model-codes clean

all: test

# ---- set-up -----------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog signoff magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	touch $@

# ---- demo -------------------------------------------------------------------

demo: setup
	-$(SIM) cal --corner tt --samples 0
	$(PYTHON) scripts/plot_cal.py build/signoff/shelfbiquad.sim.cal/spec/cal/tt doc/cal_tt.png

# Datasheet plots and tables from the last `signoff run` of the whole IP (its
# spec folder): the five modes, the noise density and the model's tuning table.
plots: setup
	$(PYTHON) scripts/plot_datasheet.py build/signoff/shelfbiquad/spec doc
	$(PYTHON) scripts/plot_table.py build/signoff/shelfbiquad/spec doc/code_table.png

# ---- tests ------------------------------------------------------------------

test: setup unit logic-bench layout-rules signoff

unit: setup
	$(PYTHON) -m pytest -q tests

logic-bench: setup
	bash benches/logic.sh

# The project's own measure of two kit rules on the drawn conveyor (LU.b and
# the wide-line spacing); the kit's full deck runs in sign-off.
layout-rules: setup gds
	$(PYTHON) scripts/layout_rules.py build/gds/sbq_conveyor.gds sbq_conveyor

# The drawn conveyor on its own, then the whole IP, which simulates the
# conveyor's three instances from the same extraction.
signoff: setup gds
	signoff run signoff/sbq_conveyor.toml
	signoff run $(CONFIG)

# ---- generated constants ----------------------------------------------------

# signoff sim exits non-zero when a row is missed (the function row is open), so its status
# is not the test here: scripts/typical_code.py fails when a run printed no code.
typical-code: setup
	-$(SIM) cal --corner tt --samples 0 --at temp=27,70
	$(PYTHON) scripts/typical_code.py build/signoff/shelfbiquad.sim.cal/spec/cal benches/typical_code.inc

# ---- model --------------------------------------------------------------------

# The biquad's Verilog-A model, compiled by OpenVAF for ngspice (pre_osdi or [spice] osdi)
model: build/model/sbq_biquad.osdi

build/model/sbq_biquad.osdi: model/sbq_biquad.va
	@command -v openvaf >/dev/null || { echo "missing tool: openvaf" >&2; exit 1; }
	mkdir -p $(dir $@)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@" >&2; exit 1; }

# ---- records too long for CI ---------------------------------------------------

# Noise of one calibration decision, estimated from .noise in the detector's two held
# states, at tt and the two hot corners (about 13 minutes a corner, one core each)
decision-noise: setup gds
	mkdir -p build/records
	printf '%s\n' 'include = "signoff/shelfbiquad.toml"' '' '[[bench]]' 'name = "decision_noise"' \
	  'deck = "benches/decision_noise.sp"' 'post = "python3 -m sbq.post decision"' > build/records/decision_noise.toml
	signoff sim build/records/decision_noise.toml decision_noise --corner tt,ss_hot,ff_hot --samples 0 \
	  -j 3 --out build/records/decision_noise

# ---- logic ----------------------------------------------------------------------

# The calibration logic through the stock OpenROAD flow, routed and timed at
# the slow and fast corners (2 cores unless NUM_CORES says otherwise).
flow: setup
	SIGNOFF_DIR=$(CURDIR)/build/flow bash benches/flow.sh

# Calibration on the model with a decision's noise at the detector's latch,
# one run a seed. The default size is the decision-noise record's figure at
# tt (dec_noise_uvrms, input-referred, from .noise: make decision-noise).
DECISION_NOISE_MV ?= 0.985
NOISE_SEEDS       ?= 50

cal-noise: setup
	$(PYTHON) tests/logic/sbq_cal_noise.py build/cal-noise --sigma-mv $(DECISION_NOISE_MV) --seeds $(NOISE_SEEDS)

# Calibration on the model (its design values) with OUT's load swept, the
# reference where the specification's 50 fF holds code 22 mid-step, no offset;
# design review R4. One run a load, then an AC run of the model at the held code.
LOADS_FF ?= 0 50 100 200 500

load-sweep: setup
	$(PYTHON) tests/logic/sbq_cal_load.py build/load-sweep --loads-ff $(LOADS_FF)

# The model's calibrated code at each corner, with the corner's card from a
# sign-off run's spec folder, beside the code that the transistor calibration
# held at that corner in the same run; design review R5. {corner} is filled in.
SPEC        ?= build/signoff/shelfbiquad/spec
MODEL_CARDS ?= $(SPEC)/model/{corner}/model_params.inc
CAL_LOGS    ?= $(SPEC)/cal/{corner}/command.log

model-codes: setup
	$(PYTHON) tests/logic/sbq_cal_corners.py build/model-codes --spec $(SPEC) \
	  --card '$(MODEL_CARDS)' --log '$(CAL_LOGS)'

# ---- layout -------------------------------------------------------------------

.PHONY: gds
gds: build/gds/sbq_conveyor.gds

build/gds/sbq_conveyor.gds: layout/sbq_conveyor.tcl layout/rhigh_layers.py
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" || { echo "no Magic set-up of ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	mkdir -p $(dir $@)
	rm -f $@
	SBQ_GDS=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/sbq_conveyor.tcl </dev/null >build/gds/sbq_conveyor.log 2>&1 || true
	@test -s $@ || { tail -20 build/gds/sbq_conveyor.log >&2; echo "layout/sbq_conveyor.tcl wrote no GDS" >&2; exit 1; }

clean:
	rm -rf build
