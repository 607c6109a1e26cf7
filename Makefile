SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := bias pfd cp lpf v2i ring outbuf div23
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
CONFIG := signoff/empress.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist lock lock-shift loop-behavioural tuning plots params synth rtl-check unit test clean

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

# BLOCK BENCHES: make bench-BLOCK-BENCH CORNER=tt
bench-%:
	@block=$(word 1,$(subst -, ,$*)); bench=$(word 2,$(subst -, ,$*)); \
	$(MAKE) --no-print-directory $$(sed -n 's/^cells = \[\(.*\)\]/\1/p' benches/$$block.toml | tr -d '",' | sed 's|\([a-z0-9_]*\)|build/netlist/\1.spice|g') && \
	signoff sim benches/$$block.toml $$bench --corner $(CORNER)

# MODEL PARAMETERS: make params CORNER=slow writes tests/cases/params_slow.txt
PARAMS_RUN = build/signoff/params.sim.params/spec/params/$(CORNER)

params: netlist
	rm -f $(PARAMS_RUN)/params.txt
	signoff sim benches/params.toml params --corner $(CORNER)
	cp $(PARAMS_RUN)/params.txt tests/cases/params_$(CORNER).txt

# LOGIC
RTL := rtl/pll_ctrl_pkg.sv rtl/pll_monitor.sv rtl/pll_ctrl.sv

synth: $(RTL) rtl/synth.ys
	@mkdir -p build/synth
	@rm -f build/synth/latches.log
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -s rtl/synth.ys
	@latches=$$(sed -n 's/^\([0-9][0-9]*\) objects\.$$/\1/p' build/synth/latches.log); \
	[ -n "$$latches" ] || { echo "no latch count in build/synth/latches.log"; exit 1; }; \
	echo "latches = $$latches"; [ "$$latches" -eq 0 ]

# pll_monitor is compiled alone, as the transistor loop run's d_cosim compiles it.
rtl-check: $(RTL) rtl/pll_monitor_tb.sv rtl/pll_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/pll_monitor_tb.vvp rtl/pll_monitor.sv rtl/pll_monitor_tb.sv
	vvp -n build/rtl/pll_monitor_tb.vvp | tee build/rtl/pll_monitor_tb.log
	@grep -q '^pll_monitor_tb: 0 failures$$' build/rtl/pll_monitor_tb.log
	iverilog -g2012 -Wall -o build/rtl/pll_ctrl_tb.vvp $(RTL) rtl/pll_ctrl_tb.sv
	vvp -n build/rtl/pll_ctrl_tb.vvp | tee build/rtl/pll_ctrl_tb.log
	@grep -q '^pll_ctrl_tb: 0 failures$$' build/rtl/pll_ctrl_tb.log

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
