SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := bias pfd cp lpf v2i ring outbuf div23
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
CONFIG := signoff/empress.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist layout layout-gds layout-plot floorplan lock lock-shift loop-behavioural tuning noise plots params synth rtl-check plain-temp model-crossings crossings crossings-blocks unit test clean

netlist: $(NETLISTS)

# NETLISTS
# The kit's xschemrc reads PDK, and without it xschem exits with status 10 and prints nothing.
export PDK ?= sky130A

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@test -f "$(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc" \
	  || { echo "no xschemrc under PDK_ROOT/PDK ($(PDK_ROOT)/$(PDK)/libs.tech/xschem), needed for $<"; exit 1; }
	@echo "xschem $< > $@"
	@$(XSCHEM) -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1 || { status=$$?; rm -f $@; \
	  echo "xschem could not netlist $< (exit status $$status, PDK=$(PDK)), the end of its output:"; \
	  if [ -s $(@D)/$*.log ]; then tail -n 20 $(@D)/$*.log; else echo "(xschem printed nothing)"; fi; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $<"; rm -f $@; exit 1; }

# LAYOUT
# Magic draws the ring from layout/ring.tcl; a Tcl error in the script ends it with a non-zero status.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring_merged.spice

layout-gds: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	RING_OUT=$(@D) $(MAGIC) layout/ring.tcl </dev/null >$(@D)/magic.log 2>&1 || { tail -n 20 $(@D)/magic.log; exit 1; }
	@! grep -Ei "^(error|.*: error)" $(@D)/magic.log || { echo "Magic reported an error"; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# signoff's extraction of the ring is flat, one instance a finger or MIM unit. The parallel ones are merged
# into one instance with m, and every configuration simulates that netlist through the ring's extracted key.
# signoff extract refuses a layout that LVS does not match, so the layout fault builds the GDS alone.
build/layout/ring_merged.spice: build/layout/ring.gds build/netlist/ring.spice layout/merge.py
	@rm -rf build/layout/flat $@
	signoff extract signoff/ring.toml ring -D ring_netlist= --to build/layout/flat >build/layout/extract.log 2>&1 \
	  || { tail -n 20 build/layout/extract.log; exit 1; }
	python3 layout/merge.py build/layout/flat/ring.spice $@ --cell ring

# The plot of the drawn ring in the README, with the kit's KLayout colours
layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/layout_ring.png

# One stage and its bank alone, extracted for capacitance only (build/floorplan/stage.spice)
floorplan: layout/ring.tcl layout/extract.tcl
	@rm -rf build/floorplan && mkdir -p build/floorplan
	RING_OUT=build/floorplan RING_PART=stage $(MAGIC) layout/ring.tcl </dev/null >build/floorplan/magic.log 2>&1
	RING_OUT=build/floorplan RING_CELL=stage $(MAGIC) layout/extract.tcl </dev/null >build/floorplan/extract.log 2>&1
	@test -s build/floorplan/stage.spice || { echo "Magic wrote no build/floorplan/stage.spice"; exit 1; }

# LOCK RUNS
# Each row's verdict is read from the table that signoff sim leaves, and a missed row fails the target.
LOCK_TABLE := build/signoff/empress.sim.loop/spec/table.md

lock: netlist layout
	@mkdir -p build
	@rm -f $(LOCK_TABLE)
	signoff sim $(CONFIG) loop --corner $(CORNER) | tee build/lock.log || true
	python3 benches/rows.py $(LOCK_TABLE) $(CONFIG) loop

# The settling run starts from the preset codes either side of the one that the level search keeps, at
# tt, slow and fast. Each run ends after its settling run, so the transistor cycles' rows are not judged.
# The shifted runs use their own configuration and folders, so that they do not clash with make lock,
# and each writes its verdict last, so make -j 6 lock-shift runs the six at once.
SHIFT_CORNERS := tt slow fast
SHIFT_RUNS := $(foreach corner,$(SHIFT_CORNERS),$(corner).-1 $(corner).1)
SHIFT := build/lock_shift

lock-shift: netlist layout
	@mkdir -p $(SHIFT)
	@rm -f $(SHIFT_RUNS:%=$(SHIFT)/%.verdict)
	@$(MAKE) --no-print-directory -k $(SHIFT_RUNS:%=$(SHIFT)/%.verdict) || true
	@failed=0; for run in $(SHIFT_RUNS); do \
	  verdict=$$(cat $(SHIFT)/$$run.verdict 2>/dev/null || echo "FAILED: no verdict"); \
	  case "$$verdict" in met*) ;; *) failed=$$((failed + 1));; esac; \
	  echo "$$run: $$verdict"; \
	done; echo "lock-shift: $$failed of $(words $(SHIFT_RUNS)) runs missed a row or failed"; [ $$failed -eq 0 ]

# $* is CORNER.SHIFT, as tt.-1
$(SHIFT)/%.verdict:
	@corner=$(basename $*); shift=$(subst .,,$(suffix $*)); out=build/signoff/shift_$${corner}_$$shift; log=$(SHIFT)/$*.log; \
	rm -rf $$out; \
	EMPRESS_START_SHIFT=$$shift EMPRESS_SETTLE_ONLY=1 signoff sim benches/shift.toml loop --corner $$corner --out $$out > $$log 2>&1; \
	if python3 benches/rows.py $$out/spec/table.md benches/shift.toml loop --unmeasured monitor_count power >> $$log 2>&1; then \
	  verdict="met: every judged row"; \
	else verdict="$$(grep -E '^(MISSED|NOT MEASURED)' $$log | tr '\n' ' ')"; [ -n "$$verdict" ] || verdict="FAILED: see $$log"; fi; \
	echo "$$verdict" > $@.part && mv $@.part $@; echo "$*: $$verdict"

# The bench models stand in for every block, so the figures check the bench and no row is judged.
# The run has its own folder, so that it can go beside make lock.
BEHAVIOURAL_LOG := build/signoff/loop_behavioural/spec/loop/tt/command.log

loop-behavioural: netlist layout
	@mkdir -p build
	@rm -f $(BEHAVIOURAL_LOG)
	EMPRESS_BEHAVIOURAL=all signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop_behavioural \
	  | tee build/loop_behavioural.log || true
	@grep -q '^cycles_walk_ps = ' $(BEHAVIOURAL_LOG) || { echo "the behavioural run printed no figures"; exit 1; }

# TUNING CURVES, JITTER BUDGET AND PLOTS (run after make lock, make tuning, make noise and the model bench at tt)
tuning: netlist layout
	signoff sim benches/tuning.toml tuning --corner $(CORNER)

noise: netlist layout
	signoff sim benches/noise.toml noise --corner $(CORNER)

plots:
	python3 doc/plots.py lock build/signoff/empress.sim.loop/spec/loop/tt doc/lock_tt.png \
	  --label "make lock, tt, settling run: bias, detector, pump and filter on transistors, oscillator and divider fitted to open-loop runs of the whole core"
	python3 doc/plots.py tuning build/signoff/tuning.sim.tuning/spec/tuning/tt/tuning.csv doc/tuning_tt.png \
	  --label "make tuning, tt: V2I and output buffer schematic, ring extracted from its layout (capacitance only)"
	python3 doc/plots.py noise build/signoff/noise.sim.noise/spec/noise/tt/noise.csv doc/phase_noise_tt.png \
	  --label "make noise, tt: phase noise at 750 MHz by source, model, estimate from .noise of the blocks (ring extracted, the others schematic) at the locked cycle's bias points and the ring's impulse sensitivity"
	python3 doc/plots.py cold_start build/signoff/empress.sim.model/spec/model/tt/lock.csv doc/cold_start_tt.png \
	  --label "signoff sim of the model bench, tt, N = 30: pll_ctrl around the real-number block models on the corner's measured parameters (model)"

# LOOP MODEL AT THE CROSSINGS (outside CI): cold starts and bandwidth on the committed parameter files
model-crossings:
	python3 benches/characterise.py model --params tests/cases/params_slow_cold.txt --vdd 1.71 --folder build/model/slow_cold
	python3 benches/characterise.py model --params tests/cases/params_fast_hot.txt --vdd 1.71 --folder build/model/fast_hot

# PLAIN MODELS OVER TEMPERATURE (outside CI)
# The combined models that signoff loads give xhigh_po no temperature coefficient, so the figures
# that rest on it are run once more on the kit's plain models at -40 and 125 C.
plain-temp: netlist layout
	@mkdir -p build
	python3 benches/plain.py --jobs 3 benches/cp_gain.sp benches/lpf_preset.sp benches/ring_held.sp | tee build/plain_temp.log

# CROSSINGS (outside CI)
# Each leaf block's shortest bench that judges it, at the crossings of the specification's ranges, then the
# loop model at the two temperature crossings. Runs are named BLOCK-BENCH-CORNER, two at a time, each with
# its own folder and log under build/crossings. A bench with no locked row passes when it prints its figures.
CROSSINGS := build/crossings
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot slow_lowrc fast_highrc
CROSSING_BENCHES := bias-start pfd-pfd cp-gain lpf-preset v2i-v2i ring-bands outbuf-drive div23-ratio
CROSSING_ROWLESS := start v2i drive ratio
CROSSING_BLOCK_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)-$(corner)))
CROSSING_MODEL_RUNS := model-model-slow_cold model-model-fast_hot

crossings: RUNS = $(CROSSING_BLOCK_RUNS) $(CROSSING_MODEL_RUNS)
crossings-blocks: RUNS = $(CROSSING_BLOCK_RUNS)

crossings crossings-blocks: netlist layout
	@mkdir -p $(CROSSINGS)
	@rm -f $(RUNS:%=$(CROSSINGS)/%.verdict)
	@$(MAKE) --no-print-directory -k -j 2 $(RUNS:%=$(CROSSINGS)/%.verdict) || true
	@failed=0; for run in $(RUNS); do \
	  verdict=$$(cat $(CROSSINGS)/$$run.verdict 2>/dev/null || echo "FAILED: no verdict"); \
	  case "$$verdict" in pass*) ;; *) failed=$$((failed + 1));; esac; \
	  echo "$$run: $$verdict"; \
	done; \
	echo "crossings: $$failed of $(words $(RUNS)) runs failed or missed a row"; [ $$failed -eq 0 ]

# signoff sim exits non-zero on a missed row too, so a run counts as stopped only when it printed no figures.
# The verdict file is written last, so that a run that stops leaves none.
$(CROSSINGS)/%.verdict:
	@bench=$(word 2,$(subst -, ,$*)); corner=$(word 3,$(subst -, ,$*)); \
	log=$(CROSSINGS)/$*.log; out=$(CROSSINGS)/runs/$*; rm -rf $$out; mkdir -p $(CROSSINGS)/runs; \
	signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --out $$out > $$log 2>&1; status=$$?; \
	if ! grep -Eq "^$$bench $$corner( [^:]*)?: (.*, )?[a-z][a-z0-9_]*=[-+]?[0-9]" $$log; then \
	  verdict="FAILED: no figures (signoff sim exit $$status), see $$log"; \
	elif echo " $(CROSSING_ROWLESS) " | grep -q " $$bench "; then \
	  if [ $$status -eq 0 ]; then verdict="pass: figures printed, no locked row on $$bench"; \
	  else verdict="FAILED: signoff sim exit $$status, see $$log"; fi; \
	elif python3 benches/rows.py $$out/spec/table.md $(CROSSING_CONFIG) $$bench >> $$log 2>&1; then \
	  if [ $$status -eq 0 ]; then verdict="pass: every row met"; \
	  else verdict="FAILED: every row met but signoff sim exit $$status, see $$log"; fi; \
	else \
	  verdict="$$(grep -E '^(MISSED|NOT MEASURED|rows:)' $$log | tr '\n' ' ')"; \
	  [ -n "$$verdict" ] || verdict="FAILED: no verdict from benches/rows.py, see $$log"; \
	fi; \
	echo "$$verdict" > $@.part && mv $@.part $@; echo "$*: $$verdict"

# BLOCK BENCHES: make bench-BLOCK-BENCH CORNER=tt
bench-%:
	@block=$(word 1,$(subst -, ,$*)); bench=$(word 2,$(subst -, ,$*)); \
	$(MAKE) --no-print-directory $$(sed -n 's/^cells = \[\(.*\)\]/\1/p' benches/$$block.toml | tr -d '",' | sed 's|\([a-z0-9_]*\)|build/netlist/\1.spice|g') && \
	signoff sim benches/$$block.toml $$bench --corner $(CORNER)

# MODEL PARAMETERS: make params CORNER=slow writes tests/cases/params_slow.txt
PARAMS_RUN = build/signoff/params.sim.params/spec/params/$(CORNER)

params: netlist layout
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

# pll_monitor is compiled alone, and with the replay that the loop bench feeds with its transistor run's edges.
rtl-check: $(RTL) rtl/pll_monitor_tb.sv rtl/pll_ctrl_tb.sv rtl/pll_monitor_replay.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/pll_monitor_replay.vvp rtl/pll_monitor.sv rtl/pll_monitor_replay.sv
	iverilog -g2012 -Wall -o build/rtl/pll_monitor_tb.vvp rtl/pll_monitor.sv rtl/pll_monitor_tb.sv
	vvp -n build/rtl/pll_monitor_tb.vvp | tee build/rtl/pll_monitor_tb.log
	@grep -q '^pll_monitor_tb: 0 failures$$' build/rtl/pll_monitor_tb.log
	iverilog -g2012 -Wall -o build/rtl/pll_ctrl_tb.vvp $(RTL) rtl/pll_ctrl_tb.sv
	vvp -n build/rtl/pll_ctrl_tb.vvp | tee build/rtl/pll_ctrl_tb.log
	@grep -q '^pll_ctrl_tb: 0 failures$$' build/rtl/pll_ctrl_tb.log

# TESTS
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

# The ring's row is read once more by benches/extracted.py, which stands in for signoff's verdict on it:
# signoff calls that run schematic because the bias and V2I that feed the ring are not drawn.
test: netlist layout unit rtl-check
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	signoff run signoff/ring.toml | tee build/signoff_ring.log
	python3 benches/extracted.py build/signoff/ring signoff/ring.toml ring ring tt slow fast
	@echo "== signoff/pending"; cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff_ring.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
