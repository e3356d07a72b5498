# VIGLO fractional-N clock generator

CONFIG := signoff/viglo.toml
OUT := build/signoff
CORNER ?= ss
PIP := python3 -m pip install --quiet --no-cache-dir --root-user-action=ignore --disable-pip-version-check

BENCHES := vco vco_temp vco_supply mash cp reg pfd div vmon model agreement logic

.PHONY: all setup loop loop-full $(BENCHES) loop-behavioural plots phase-noise layout layout-plot test signoff check clean

all: check

# PYTHON PACKAGES
# pip needs a writable HOME, and a fresh machine may have none.
setup:
	@if [ -z "$$HOME" ] || [ ! -w "$$HOME" ]; then export HOME=$$(mktemp -d); fi; \
	$(PIP) numpy scipy control matplotlib pytest && $(PIP) -e .

# MAIN JOB: settling run and ten REF cycles of the whole transistor loop, typical corner
loop: setup layout
	signoff sim $(CONFIG) loop --corner tt --out $(OUT)/loop
	cp $(OUT)/loop/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

# WHOLE LOOP ON TRANSISTORS FROM RELEASE TO LOCK, outside CI (70 to 85 CPU minutes)
# AFTER_US shortens the run after release from its 5.7 us.
loop-full: setup layout
	VIGLO_LOOP_RUN=full $(if $(AFTER_US),VIGLO_LOOP_AFTER_US=$(AFTER_US)) \
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(OUT)/loop-full-$(CORNER)

# BENCHES AT THE TYPICAL CORNER
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner tt --out $(OUT)/$@

loop-behavioural:
	mkdir -p build/loop_behavioural
	cp benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp

plots: layout
	signoff sim $(CONFIG) vco_plot --corner tt --out $(OUT)/vco_plot

phase-noise: setup layout
	signoff sim $(CONFIG) model --corner tt --out $(OUT)/model
	cp $(OUT)/model/spec/model/tt/phase_noise.png doc/plots/phase_noise.png

# MODEL PARAMETERS from the model bench's logs of a whole sign-off run
# MODEL_RUN points at another folder of CORNER/command.log, and RUN names the run in the file's first line.
.PHONY: parameters
parameters:
	python3 benches/fit_parameters.py $(or $(MODEL_RUN),$(OUT)/viglo/spec/model) $(if $(RUN),--run '$(RUN)')

# OPERATING SPACE from the vco_temp logs of a whole sign-off run
# RUN names that run in the document's header, and VCO_TEMP points at another run's folder.
# RUN is single-quoted because a run's name can hold a command in backquotes.
.PHONY: operating-space
operating-space:
	python3 doc/integration/make_operating_space.py $(or $(VCO_TEMP),$(OUT)/viglo/spec/vco_temp) --run '$(RUN)'

# LOGIC THROUGH THE STOCK OPENROAD FLOW (flow/config.mk), slack at both corners and power
# flow-plot also renews doc/plots/logic_layout.png.
.PHONY: flow flow-plot
flow:
	signoff sim $(CONFIG) flow --corner tt --out $(OUT)/flow

flow-plot:
	python3 benches/flow.py --out $(OUT)/flow-plot --plot

# DRAWN OSCILLATOR
# A stale GDS is removed first, so a script that stops early leaves none.
layout:
	mkdir -p build/layout
	rm -f build/layout/vco.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl </dev/null
	test -s build/layout/vco.gds

layout-plot: layout
	mkdir -p doc/plots
	klayout -zz -r benches/plot_layout.py -rd gds=build/layout/vco.gds -rd png=doc/plots/vco_layout.png

# TESTS: unit tests, then the whole sign-off run
test:
	python3 -m pytest -q

# Both configurations run, and either one failing fails the target.
signoff: layout
	signoff run $(CONFIG); status=$$?; signoff run signoff/vco.toml && exit $$status

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
