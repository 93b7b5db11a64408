# the kit is fixed; an inherited PDK names some other kit
PDK = ihp-sg13g2
export PDK

XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# xschem exits 1 with no output where HOME has no .xschem folder
XSCHEM_HOME = $(if $(HOME),$(HOME),$(abspath build/home))
# undo in memory: xschem runs started in the same second clash on disk
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

VENV = build/venv
PYTHON = $(VENV)/bin/python
# signoff starts the benches' post scripts as python3: the venv comes first
export PATH := $(abspath $(VENV)/bin):$(PATH)

CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist layout reduced pictures venv test sim signoff crossings datasheet clean
netlist: $(NETLISTS)

# one magic tcl script a drawn cell, run in build/layout, which writes CELL.gds there
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

# the layout pictures in doc/, from the built GDS
pictures: $(LAYOUTS)
	@for gds in $(LAYOUTS); do cell=$$(basename $$gds .gds); \
	  QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r layout/snapshot.py -rd gds=$$gds -rd png=doc/$${cell}_layout.png || exit 1; done

build/layout/%.gds: layout/%.tcl layout/extblock.py $(wildcard layout/common/*.tcl)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 || { cat $*.log >&2; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log >&2; echo "$*: no $@ written" >&2; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@ >>$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log >&2; exit 1; }

# the netlists that the core's rows simulate: Magic's extraction (signoff extract
# with the cell's own configuration, which the core's cannot serve before this exists),
# with parallel fingers and mirror copies merged and tied-off dummies dropped
DRAWN = $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
REDUCED = $(DRAWN:%=build/reduced/%.spice)
reduced: $(REDUCED)

build/reduced/%.spice: build/layout/%.gds build/netlist/%.spice mapquad/reduce.py | venv
	@mkdir -p $(@D)
	@rm -f $@ build/extracted/$*.spice
	signoff extract signoff/$*.toml $* >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log >&2; exit 1; }
	$(PYTHON) -m mapquad.reduce build/extracted/$*.spice $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: venv netlist
	$(PYTHON) -m pytest tests -q

# the chain at typical in both modes, 0 and +6 dBm, and its spectrum
sim: venv netlist reduced
	signoff sim signoff/mapquad.toml chain --corner tt --samples 0
	$(PYTHON) -m mapquad.plot build/signoff/mapquad.sim.chain/spec/chain build/sim/spectrum_tt.png

# every configuration in signoff/, whole; OPEN passes, FAIL and ERROR stop
signoff: venv netlist layout reduced
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the datasheet's tables and plots from a sign-off run: RUN is the core's run folder,
# the cells' runs beside it; COMMIT and COMMAND name what made it
RUN = build/signoff/mapquad
COMMIT = HEAD
COMMAND = make signoff
DATASHEET_FLAGS = $(if $(WITHOUT_MODEL),--without-model)

datasheet: venv pictures
	OMP_NUM_THREADS=1 $(PYTHON) -m mapquad.datasheet --run $(RUN) --commit $(COMMIT) --command '$(COMMAND)' $(DATASHEET_FLAGS)

clean:
	rm -rf build

# xschem exits 0 on most failures, a missing symbol included, so the
# netlist itself is checked
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(abspath $(@D)) $< >$@.log 2>&1 || { cat $@.log >&2; exit 1; }
	@grep -Eq '^\.subckt $*( |$$)' $@ && grep -q '^\.ends' $@ || \
	  { cat $@.log >&2; rm -f $@; echo "$*: no .subckt $* in the netlist" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || \
	  { grep 'IS MISSING' $@ >&2; rm -f $@; echo "$*: symbols not found" >&2; exit 1; }

# crossings of the corners, once and outside CI: slow at the high supply, fast at
# the low one, and the passives' inductance 5 % off at both process ends
CROSS_SUPPLY = ss_cold:1.26 ss_hot:1.26 ff_cold:1.14 ff_hot:1.14
CROSS_PASSIVES = ss_hot:0.95 ss_hot:1.05 ff_cold:0.95 ff_cold:1.05
CROSS = build/crossings

crossings: venv netlist reduced
	@rm -rf $(CROSS); mkdir -p $(CROSS)
	@for case in $(CROSS_SUPPLY); do corner=$${case%:*}; vdd=$${case#*:}; \
	  for bench in bias loop stages; do out=$(CROSS)/$$bench-$$corner-vdd$$vdd; mkdir -p $$out; \
	    echo "signoff sim $$bench --corner $$corner --at vdd=$$vdd" | tee $$out/case; \
	    signoff sim signoff/mapquad.toml $$bench --corner $$corner --at vdd=$$vdd --out $$out/sim \
	      >$$out/sim.log 2>&1; echo $$? >$$out/status; done; done
	@for case in $(CROSS_PASSIVES); do corner=$${case%:*}; scale=$${case#*:}; \
	  out=$(CROSS)/band-$$corner-lscale$$scale; mkdir -p $$out; \
	  echo "signoff sim band --corner $$corner --at lscale=$$scale --at pin_dbm=0" | tee $$out/case; \
	  signoff sim signoff/mapquad.toml band --corner $$corner --at lscale=$$scale --at pin_dbm=0 --out $$out/sim \
	    >$$out/sim.log 2>&1; echo $$? >$$out/status; done
	$(PYTHON) -m mapquad.crossings $(CROSS) >$(CROSS)/crossings.md
	mv $(CROSS)/crossings.md doc/crossings.md
