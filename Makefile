SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
KIT        := $(PDK_ROOT)/$(PDK)
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

CELLS      := ankra_cell ankra_bias
NETLISTS   := $(CELLS:%=build/%.spice)
MAIN       := sp_hg sp_lp nf_hg tran
CONFIGS    := $(wildcard signoff/*.toml)
# ngspice start-up file for the project's own decks run outside signoff:
# the kit's compiled device models, one thread.
SPICEINIT  := build/spice/.spiceinit
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
MERGED     := $(CELLS:%=build/merged/%.spice)
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists layout layout-plots blocks tt choke plots test tools clean model-params twotone
all: tt

tools:
	@for t in ngspice xschem tclsh signoff magic netgen iverilog vvp; do \
	  command -v $$t >/dev/null || { echo "ankra: $$t is not installed (see README, Tools)" >&2; exit 1; }; done
	@test -d $(KIT)/libs.tech/ngspice || { echo "ankra: no $(PDK) kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@echo 'package require tcltest 2' | tclsh || { echo "ankra: tclsh has no tcltest" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "ankra: $(PYTHON_EXE) has no klayout module (README, Tools)" >&2; exit 1; }

netlists: $(NETLISTS)

# LAYOUT
# Each script draws its cell and writes build/gds/CELL.gds. Magic leaves
# EXTBlock off the rppd bodies, so scripts/extblock.py adds it after.
layout: $(LAYOUTS) $(MERGED)

build/gds/%.gds: layout/%.tcl scripts/extblock.py | tools
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 < /dev/null \
	  || { echo "ankra: magic failed on layout/$*.tcl, see build/layout/$*.log" >&2; exit 1; }
	@test -s $@ || { echo "ankra: layout/$*.tcl wrote no $@, see build/layout/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $@

# The netlists that the amplifier's rows simulate: Magic's extraction (by
# signoff), each transistor's fingers joined back into its drawn instances.
build/merged/%.spice: build/gds/%.gds build/%.spice scripts/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice build/$*.spice $@

# Pictures of the drawn cells for the documentation (committed).
layout-plots: $(LAYOUTS)
	@for c in $(CELLS); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/gds/$$c.gds $(KIT)/libs.tech/klayout/tech/sg13g2.lyp doc/plots/$${c}_layout.png || exit 1; done

# xschem needs a writable ~/.xschem; CI runs with an empty HOME.
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | tools
	@mkdir -p build $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	@test -s $@ || { echo "ankra: xschem wrote no netlist for $*" >&2; exit 1; }

$(SPICEINIT):
	@mkdir -p $(dir $@)
	@{ echo 'set num_threads=1'; \
	   for f in $(KIT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; } > $@

blocks: $(NETLISTS) $(SPICEINIT)
	@for deck in benches/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); mkdir -p build/blocks/$$name; \
	  echo "== $$name"; \
	  ( cd build/blocks/$$name && SPICE_USERINIT_DIR=$(CURDIR)/build/spice \
	    ngspice -b $(CURDIR)/$$deck > run.log 2>&1 ) \
	    || { echo "ankra: ngspice failed on $$deck, see build/blocks/$$name/run.log" >&2; exit 1; }; \
	  ! grep -qiE '^(error|.*simulation\(s\) aborted)' build/blocks/$$name/run.log \
	    || { echo "ankra: $$deck ran with errors, see build/blocks/$$name/run.log" >&2; exit 1; }; \
	  grep -E '^[a-z_0-9]+ *= ' build/blocks/$$name/run.log || exit 1; \
	done

# The main job at tt, then one results table from the four runs' tables.
tt: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@for b in $(MAIN); do signoff sim signoff/ankra.toml $$b --corner tt --samples 0 || exit 1; done
	@echo; echo "Results at tt (schematic):"
	@for b in $(MAIN); do t=build/signoff/ankra.sim.$$b/spec/table.md; \
	  test -s $$t || { echo "ankra: no table from $$b" >&2; exit 1; }; \
	  if [ $$b = $(firstword $(MAIN)) ]; then head -2 $$t; fi; \
	  tail -n +3 $$t | grep -v 'not measured'; done

# The largest winding capacitance of the choke at which the rows still pass:
# a copy of the project in build/choke/ with CP set on the choke's line of
# spice/ankra.spice, the extracted core, sp_hg and sp_lp at every corner,
# then 12 mismatch samples at ss_hot, whose mean less three sigma is judged.
# Writes build/choke/sweep.txt.
CHOKE_CP   := 40 100 160 220 280 340
CORNERS    := tt ss_hot ss_cold ff_cold ff_hot
choke: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@rm -rf build/choke && mkdir -p build/choke/copy/build/gds
	@tar --exclude=./build --exclude=./.git -cf - . | tar -C build/choke/copy -xf -
	@cp $(NETLISTS) build/choke/copy/build/
	@cp $(LAYOUTS) build/choke/copy/build/gds/
	@mkdir -p build/choke/copy/build/merged && cp $(MERGED) build/choke/copy/build/merged/
	@cd build/choke/copy && for cp in $(CHOKE_CP); do \
	  sed -i "s/^XLCH VDD d0 ankra_ind L=13n CP=.*/XLCH VDD d0 ankra_ind L=13n CP=$${cp}f/" spice/ankra.spice; \
	  grep -q "CP=$${cp}f" spice/ankra.spice || { echo "ankra: the choke's line was not found" >&2; exit 1; }; \
	  for c in $(CORNERS); do for b in sp_hg sp_lp; do \
	    signoff sim signoff/ankra.toml $$b --corner $$c --samples 0 -j 2 | grep " $$c:" | sed "s/^/CP=$${cp}f /" \
	      || { echo "ankra: $$b failed at $$c, CP=$${cp}f" >&2; exit 1; }; \
	  done; done; \
	  for b in sp_hg sp_lp; do \
	    signoff sim signoff/ankra.toml $$b --corner ss_hot --samples 12 -j 2 | grep "3sigma" | sed "s/^/CP=$${cp}f /" \
	      || { echo "ankra: $$b mismatch failed at ss_hot, CP=$${cp}f" >&2; exit 1; }; \
	  done; done | tee ../sweep.txt

# The datasheet's main curves at tt. The PNGs are committed; this makes them.
plots: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@command -v gnuplot >/dev/null || { echo "ankra: gnuplot is not installed (Debian: gnuplot-nox)" >&2; exit 1; }
	@for b in sp_hg sp_lp nf_hg; do signoff sim signoff/ankra.toml $$b --corner tt --samples 0 >/dev/null || exit 1; done
	gnuplot -e "hg='build/signoff/ankra.sim.sp_hg/spec/sp_hg/tt/sp.dat'; \
	  lp='build/signoff/ankra.sim.sp_lp/spec/sp_lp/tt/sp.dat'; \
	  nf='build/signoff/ankra.sim.nf_hg/spec/nf_hg/tt/nf.dat'; out='doc/plots'" scripts/plots.gp

# CHARACTERISATION
# Outside CI: sp_hg, sp_lp, nf_hg, nf_lp, power and the model on the
# extracted core at 27 points of process, supply and temperature
# (benches/characterise.toml), two runs at a time. Writes
# doc/characterisation.md and its curves in doc/plots/.
.PHONY: characterise touchstone
characterise: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@command -v gnuplot >/dev/null || { echo "ankra: gnuplot is not installed (Debian: gnuplot-nox)" >&2; exit 1; }
	tclsh scripts/characterise.tcl

# Touchstone files of both modes at tt and at ss_hot, the least-gain corner,
# from sp_hg and sp_lp on the extracted core (build/touchstone/, not committed).
touchstone: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@rm -rf build/touchstone && mkdir -p build/touchstone/runs
	@for c in tt ss_hot; do for m in hg lp; do \
	  signoff sim signoff/ankra.toml sp_$$m --corner $$c --samples 0 -j 1 \
	    --out build/touchstone/runs/$${m}_$$c > build/touchstone/runs/$${m}_$$c.log 2>&1; \
	  tclsh scripts/touchstone.tcl build/touchstone/runs/$${m}_$$c/spec/sp_$$m/$$c/sp.dat \
	    build/touchstone/ankra_$${m}_$$c.s2p \
	    || { echo "ankra: sp_$$m at $$c left no sp.dat, see build/touchstone/runs/$${m}_$$c.log" >&2; exit 1; }; \
	done; done
	@ls build/touchstone/*.s2p

# MODEL
# The model's parameter files, one a corner, as the model bench fits them
# (build/model/ankra_model_CORNER.txt), and the transistor two-tone run that
# cross-checks its IIP3 at tt.
model-params: $(NETLISTS) $(LAYOUTS) $(MERGED)
	@mkdir -p build/model
	@for c in $(CORNERS); do \
	  signoff sim signoff/ankra.toml model --corner $$c --samples 0 --out build/model/run_$$c -j 1 | grep " $$c:" || exit 1; \
	  cp build/model/run_$$c/spec/model/$$c/ankra_model.txt build/model/ankra_model_$$c.txt || exit 1; done

twotone: $(NETLISTS) $(LAYOUTS) $(MERGED)
	signoff sim benches/twotone.toml twotone --corner tt --samples 0 --out build/model/twotone -j 1

# CROSSINGS
# Outside CI: each block's op bench, sp_hg, sp_lp and nf_hg at the crossings
# of the specification's ranges, tran at three of them (benches/crossings.toml),
# two runs at a time. Writes build/crossings/table.md.
.PHONY: crossings
crossings: $(NETLISTS) $(LAYOUTS) $(MERGED)
	tclsh scripts/crossings.tcl

test: $(NETLISTS) $(LAYOUTS) $(MERGED)
	tclsh tests/all.tcl
	@echo; echo "Open items, not met or not built yet (signoff/pending):"; sed 's/^/  /' signoff/pending; echo
	@for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || exit 1; done

clean:
	rm -rf build
