SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := bias pfd cp lpf v2i ring outbuf div23
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
CONFIG := signoff/empress.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist lock lock-shift loop-behavioural tuning plots plain-temp unit test clean

netlist: $(NETLISTS)

# NETLISTS
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $<"; rm -f $@; exit 1; }

# LOCK RUNS
# signoff sim exits non-zero while rows of the bench stay unmeasured (monitor_count, model_agreement),
# so these targets check that the run printed its figures instead.
lock: netlist
	@mkdir -p build
	signoff sim $(CONFIG) loop --corner $(CORNER) | tee build/lock.log || true
	@grep -q '^loop $(CORNER): .*lock_wander_ps=' build/lock.log || { echo "the lock run printed no figures"; exit 1; }

# The shifted runs use their own configuration, so that their folders do not clash with make lock.
lock-shift: netlist
	@mkdir -p build
	for shift in 5 -5; do \
	  EMPRESS_SHIFT_MV=$$shift signoff sim benches/shift.toml loop --corner tt | tee build/lock_shift_$$shift.log; \
	  grep -q '^loop tt: .*lock_wander_ps=' build/lock_shift_$$shift.log || { echo "the $$shift mV run printed no figures"; exit 1; }; \
	done

loop-behavioural: netlist
	@mkdir -p build
	EMPRESS_BEHAVIOURAL=all signoff sim $(CONFIG) loop --corner tt | tee build/loop_behavioural.log || true
	@grep -q '^loop tt: .*lock_wander_ps=' build/loop_behavioural.log || { echo "the behavioural run printed no figures"; exit 1; }

# TUNING CURVES AND PLOTS (run after make lock and make tuning at tt)
tuning: netlist
	signoff sim benches/tuning.toml tuning --corner $(CORNER)

plots:
	python3 doc/plots.py lock build/signoff/empress.sim.loop/spec/loop/tt doc/lock_tt.png \
	  --label "make lock, tt, settling run: bias, detector, pump and filter on transistors, oscillator and divider fitted to the pre-runs"
	python3 doc/plots.py tuning build/signoff/tuning.sim.tuning/spec/tuning/tt/tuning.csv doc/tuning_tt.png \
	  --label "make tuning, tt: V2I, ring and output buffer on transistors, schematic with wire loads"

# PLAIN MODELS OVER TEMPERATURE (outside CI)
# The combined models that signoff loads give xhigh_po no temperature coefficient, so the figures
# that rest on it are run once more on the kit's plain models at -40 and 125 C.
plain-temp: netlist
	@mkdir -p build
	python3 benches/plain.py --jobs 3 benches/cp_gain.sp benches/lpf_preset.sp benches/ring_held.sp | tee build/plain_temp.log

# BLOCK BENCHES: make bench-BLOCK-BENCH CORNER=tt
bench-%:
	@block=$(word 1,$(subst -, ,$*)); bench=$(word 2,$(subst -, ,$*)); \
	$(MAKE) --no-print-directory $$(sed -n 's/^cells = \[\(.*\)\]/\1/p' benches/$$block.toml | tr -d '",' | sed 's|\([a-z0-9_]*\)|build/netlist/\1.spice|g') && \
	signoff sim benches/$$block.toml $$bench --corner $(CORNER)

# TESTS
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: netlist unit
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "== signoff/pending"; cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
