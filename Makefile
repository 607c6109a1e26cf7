CELLS := bias pfd cp lpf v2i ring outbuf div23
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
CONFIG := signoff/empress.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist lock lock-shift loop-behavioural unit test clean

netlist: $(NETLISTS)

# NETLISTS
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $<"; rm -f $@; exit 1; }

# LOCK RUNS
lock: netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

lock-shift: netlist
	EMPRESS_SHIFT_MV=5 signoff sim $(CONFIG) loop --corner tt
	EMPRESS_SHIFT_MV=-5 signoff sim $(CONFIG) loop --corner tt

loop-behavioural: netlist
	EMPRESS_BEHAVIOURAL=all signoff sim $(CONFIG) loop --corner tt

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
