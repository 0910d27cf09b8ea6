# aarphi

CORNER ?= tt
FIN ?= 800e6
CONFIG := signoff/aarphi.toml
SIM := signoff sim $(CONFIG)
PYTHON := build/venv/bin/python
MODEL_RUN := build/signoff/aarphi.sim.model/spec/model/tt

.PHONY: loop line pi detector divider sampler pump c2c test signoff venv model model-params \
        mismatch ripple layout bringup datasheet

# closed loop on transistors
loop:
	$(SIM) loop --corner $(CORNER) --at fin=$(FIN)

# block benches
line pi detector sampler pump c2c:
	$(SIM) $@ --corner $(CORNER)

divider:
	$(SIM) divider --corner $(CORNER) --at fin=$(FIN)

# Python environment of the model
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet numpy==2.4.6 scipy==1.16.3 cocotb==2.1.0

# block fit, model and RTL cases
model: venv
	$(SIM) model --corner $(CORNER)

# typical model parameters for the logic bench
# The bench is run with FIT_ONLY set, so it stops after the fit.
model-params: venv
	rm -f $(MODEL_RUN)/model_params.json
	-FIT_ONLY=1 $(SIM) model --corner tt
	$(PYTHON) model/fit.py --publish $(MODEL_RUN)/model_params.json --out tests/cases/model_tt.json \
		--generated "make model-params at commit $$(git rev-parse --short HEAD), bench/fit.tcl at tt"

# measurement and model tests
test: venv
	tclsh tests/all.tcl

# whole sign-off of every configuration
signoff:
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# parts that are not built yet
mismatch ripple layout bringup datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
