# aarphi

CORNER ?= tt
FIN ?= 800e6
JOBS ?= 8
CONFIG := signoff/aarphi.toml
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON := $(VENV)/bin/python
MODEL_RUN := build/signoff/aarphi.sim.model/spec/model/tt
CROSSINGS := ss_cold,ff_hot_low,ff_rc_high,ss_rc_low
LAYOUT_CELLS := dl_stage dl_bias
EXTRACTED := $(LAYOUT_CELLS:%=build/layout/%.pex.spice)

.PHONY: loop line pi detector divider sampler pump c2c offset headroom offset-shares model model-params bringup \
        mismatch ripple line-trim pump-response divider-margin cpu-time crossings venv test signoff layout layout-draw layout-cells datasheet

# closed loop on transistors
# It ends cleanly once the loop has printed its figures, and names each row that the run
# could not judge, such as the model rows at a frequency other than 800 MHz.
loop: venv $(EXTRACTED)
	@mkdir -p build
	@$(SIM) loop --corner $(CORNER) --at fin=$(FIN) 2>&1 | tee build/loop.log; \
	if grep -q '^loop .*: locked=' build/loop.log; then \
		sed -n 's/^row \([a-z_0-9]*\), not measured.*/loop: row \1 could not be judged in this run/p' build/loop.log; \
	else \
		echo "loop: the bench printed no figures; see build/loop.log"; exit 1; \
	fi

# block benches
line pi detector sampler pump c2c offset headroom: $(EXTRACTED)
	$(SIM) $@ --corner $(CORNER)

divider: $(EXTRACTED)
	$(SIM) divider --corner $(CORNER) --at fin=$(FIN)

# block figures that no row reads
line-trim pump-response divider-margin: $(EXTRACTED)
	$(SIM) $(subst -,_,$@) --corner $(CORNER)

# processor time of each bench in a sign-off or signoff sim folder
RUNS ?= build/signoff/aarphi
cpu-time:
	tclsh lib/cpu_time.tcl $(RUNS)

# share of each device in the detector offset, one device at a time by its one-sigma mismatch
offset-shares: venv $(EXTRACTED)
	$(SIM) offset --corner $(CORNER) --out build/shares
	$(PYTHON) bench/offset_shares.py build/shares/spec/offset/$(CORNER) --workers $(JOBS)

# block fit, model and RTL cases
# It ends cleanly once the model cases have printed their figures, and names each row that the
# run missed or could not judge, such as random_jitter, whose estimate is not built yet.
model: venv $(EXTRACTED)
	@mkdir -p build
	@$(SIM) model --corner $(CORNER) 2>&1 | tee build/model.log; \
	if grep -q '^model .*: .*lock_time_us=' build/model.log; then \
		sed -n 's/^row \([a-z_0-9]*\), \(missed\|not measured\).*/model: row \1 \2 in this run/p' build/model.log; \
	else \
		echo "model: the bench printed no figures; see build/model.log"; exit 1; \
	fi

# typical model parameters for the logic bench
# The bench is run with FIT_ONLY set, so it stops after the fit.
model-params: venv $(EXTRACTED)
	rm -f $(MODEL_RUN)/model_params.json
	-FIT_ONLY=1 $(SIM) model --corner tt
	$(PYTHON) model/fit.py --publish $(MODEL_RUN)/model_params.json --out tests/cases/model_tt.json \
		--generated "make model-params at commit $$(git rev-parse --short HEAD), bench/loop.tcl model at tt"

# C bring-up code and the logic against the model
bringup: venv $(EXTRACTED)
	$(SIM) logic

# line spacing over 16 mismatch samples
mismatch: $(EXTRACTED)
	$(SIM) mismatch --samples 16 -j $(JOBS)

# supply ripple, at the slow corner unless CORNER is given
ripple: $(EXTRACTED)
	$(SIM) ripple --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

# block benches and the closed loop at the crossings of the ranges
crossings: venv $(EXTRACTED)
	@mkdir -p build/crossings
	sed 's#^include = .*#include = "signoff/crossings/corners.toml"#' $(CONFIG) > build/crossings/crossings.toml
	@status=0; \
	signoff sim build/crossings/crossings.toml line pi detector divider sampler pump c2c headroom \
		--corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim build/crossings/crossings.toml loop --corner $(CROSSINGS) \
		--at fin=600e6,800e6 -j $(JOBS) --out build/crossings/loop || status=1; \
	echo "crossings: tables in build/crossings/blocks/spec and build/crossings/loop/spec"; \
	exit $$status

# Python environment for the model and the logic bench
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# measurement, model and logic tests
test: venv
	tclsh tests/all.tcl

# whole sign-off of every configuration
signoff: venv $(EXTRACTED)
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# drawn blocks, into build/layout, their extraction and their picture
# Magic can end a batch run cleanly after a Tcl error, so each cell's GDS is removed first
# and must exist again afterwards. The benches simulate the extraction with its parallel
# fingers merged, which has the same nets, sizes and capacitors and about a third of the
# transistors.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_SOURCES := $(LAYOUT_CELLS:%=layout/%.tcl) $(LAYOUT_CELLS:%=analog/%.spice) \
	layout/merge_fingers.py signoff/dl_drawn.toml

layout-draw:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		echo "layout: drawing $$cell"; \
		rm -f build/layout/$$cell.gds build/layout/$$cell.mag; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { tail -n 20 build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; echo "layout: no GDS for $$cell" >&2; exit 1; }; \
	done

layout-cells: layout-draw
	@echo "layout: extracting $(LAYOUT_CELLS)"
	@rm -rf build/layout/extracted $(EXTRACTED)
	@signoff extract signoff/dl_drawn.toml -D pex= $(LAYOUT_CELLS) --to build/layout/extracted --out build/layout/extract > build/layout/extract.log 2>&1 \
		|| { tail -n 20 build/layout/extract.log; exit 1; }
	@for cell in $(LAYOUT_CELLS); do \
		python3 layout/merge_fingers.py build/layout/extracted/$$cell.spice --out build/layout/$$cell.pex.spice || exit 1; \
	done

# draw and extract the cells before any bench that simulates them
$(EXTRACTED) &: $(LAYOUT_SOURCES)
	@$(MAKE) --no-print-directory layout-cells

layout: layout-cells
	@mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_CELLS:%=build/layout/%.gds) \
		--layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --out doc/plots/layout.png

datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
