# VIGLO fractional-N clock generator

CONFIG := signoff/viglo.toml
SIM := build/signoff/viglo.sim

.PHONY: all loop vco mash cp reg pfd div loop-behavioural plots test signoff check clean

all: check

# MAIN JOB: closed loop on transistors at 900 MHz, typical corner
loop:
	signoff sim $(CONFIG) loop --corner tt
	cp $(SIM).loop/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

# BLOCK BENCHES AT THE TYPICAL CORNER
vco mash cp reg pfd div:
	signoff sim $(CONFIG) $@ --corner tt

loop-behavioural:
	mkdir -p build/loop_behavioural
	cp benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp

plots:
	signoff sim $(CONFIG) vco_plot --corner tt

# TESTS: unit tests, then the whole sign-off run
test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
