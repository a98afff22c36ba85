SHELL := /bin/bash
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON := $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

LIBRARY := signoff/abba_latch.toml
MATCHING := signoff/matching.toml
BLOCK := signoff/block.toml
CONFIGS := $(LIBRARY) $(MATCHING) $(BLOCK)
CELLS := cml_bias cml_buf_x1 cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep
TIMED_CELLS := cml_buf_x1 cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep
CORNERS := tt ss
LAYOUT_LIB := tech/template.tcl $(wildcard layout/lib/*.tcl layout/lib/*.py)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BUILT_LIB := $(CORNERS:%=build/lib/abba_latch_%.lib)
reversed = $(if $(1),$(call reversed,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
BENCHES := bias buffer latch latch_p latch_r_sleep latch_p_sleep rail divider standby wake wake_p row wirecap loads startup

# study layouts, signed off by the matching configuration only
STUDY_CELLS := cml_dlatch_r_aabb
STUDY_VIEWS := $(STUDY_CELLS:%=build/netlist/%.spice) $(STUDY_CELLS:%=build/gds/%.gds) \
    $(STUDY_CELLS:%=build/extracted/%.spice)

.PHONY: all views block install report corners edge montecarlo bands test checks unit test-files signoff adopt clean

# BUILD AND INSTALL
all: views install report

# The longest characterisations come first, so that make -j does not end
# on one of them alone.
CHAR_FIRST := $(foreach cell,$(call reversed,$(TIMED_CELLS)),$(CORNERS:%=build/char/$(cell)/%/$(cell).lib))

# abutment array, signed off by the block configuration
ROW_VIEWS := build/gds/cml_row.gds build/netlist/cml_row.spice

# routed block, signed off by the routed check of the library's configuration
BLOCK_VIEWS := build/block/cml_clockpath.odb build/block/cml_clockpath.def build/block/cml_clockpath.gds \
    build/netlist/cml_clockpath.spice

views: $(NETLISTS) $(GDS) $(BUILT_LEF) $(EXTRACTED) $(CHAR_FIRST) $(BUILT_LIB) $(STUDY_VIEWS) $(ROW_VIEWS) $(BLOCK_VIEWS)

block: $(BLOCK_VIEWS)

# Copies only what changed, so an unchanged LEF does not make the
# characterisation that reads it stale.
install: views
	@for file in $(BUILT_LEF); do cmp -s $$file lef/$$(basename $$file) || cp -v $$file lef/; done
	@for file in $(BUILT_LIB); do cmp -s $$file lib/$$(basename $$file) || cp -v $$file lib/; done
	for cell in $(TIMED_CELLS); do tclsh char/specify.tcl lib/abba_latch_tt.lib verilog/$$cell.v; done

# SCHEMATICS
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# The block's schematic places the cells' symbols and has none of its own.
build/netlist/cml_clockpath.spice: xschem/cml_clockpath.sch $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/cml_clockpath.log 2>&1
	@test -s $@ && ! grep -q 'IS MISSING' $@ || { cat build/netlist/cml_clockpath.log; rm -f $@; exit 1; }

# LAYOUTS
# Magic ends with status 0 after an error in the script, so the old views
# are removed first and a failed script leaves none.
build/gds/%.gds build/lef/%.lef &: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/lef build/log
	@rm -f build/gds/$*.gds build/lef/$*.lef
	BUILD=build $(MAGIC) $< > build/log/$*.magic.log 2>&1
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -20 build/log/$*.magic.log; exit 1; }
	$(PYTHON) layout/lib/extblock.py build/gds/$*.gds

# A study layout has no LEF.
$(STUDY_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/log
	@rm -f $@
	BUILD=build $(MAGIC) $< > build/log/$*.magic.log 2>&1
	@test -s $@ || { tail -20 build/log/$*.magic.log; exit 1; }
	$(PYTHON) layout/lib/extblock.py $@

# ABUTMENT ARRAY
# layout/cml_row.py writes the array and its schematic from the library's
# cell list, so a cell that joins the library joins the array.
build/gds/cml_row.gds build/xschem/cml_row.sch build/xschem/cml_row.plan &: layout/cml_row.py $(LIBRARY) $(GDS) $(CELLS:%=xschem/%.sym)
	@mkdir -p build/gds build/xschem build/log
	@rm -f build/gds/cml_row.gds build/xschem/cml_row.sch build/xschem/cml_row.plan
	$(PYTHON) layout/cml_row.py $(LIBRARY) build/gds build/xschem > build/log/cml_row.txt 2>&1 || { cat build/log/cml_row.txt; exit 1; }

# xschem ends with status 10 on a schematic that places subcircuit symbols,
# so the netlist is judged instead: one instance for each line of the
# array's plan, and no symbol missing.
build/netlist/cml_row.spice: build/xschem/cml_row.sch $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	-$(XSCHEM) -o build/netlist $< > build/netlist/cml_row.log 2>&1
	@test -s $@ && ! grep -q 'IS MISSING' $@ && \
	    test "$$(grep -c '^x' $@)" -eq "$$(wc -l < build/xschem/cml_row.plan)" || \
	    { cat build/netlist/cml_row.log; rm -f $@; echo "cml_row: the netlist does not hold the array's instances"; exit 1; }

# ROUTED BLOCK
# OpenROAD places and routes the block from the committed LEF, and the
# merge puts the built cell layouts into the cells that the DEF places.
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

build/block/cml_clockpath.odb build/block/cml_clockpath.def &: block/flow.tcl block/placement.tcl block/site.lef block/cml_clockpath.v $(CELLS:%=lef/%.lef)
	@mkdir -p build/block
	@rm -f build/block/cml_clockpath.odb build/block/cml_clockpath.def
	openroad -threads 1 -exit -no_init -no_splash block/flow.tcl > build/block/flow.log 2>&1 || \
	    { grep -E '^(\[ERROR|Error|flow:)' build/block/flow.log; tail -5 build/block/flow.log; exit 1; }
	@grep '^flow:' build/block/flow.log

build/block/cml_clockpath.gds: build/block/cml_clockpath.def block/merge.py $(GDS)
	$(PYTHON) block/merge.py $< $@ --lef $(PLATFORM)/lef/sg13g2_tech.lef --lef block/site.lef \
	    $(CELLS:%=--lef lef/%.lef) $(GDS:%=--gds %)

# EXTRACTION
# The command prints its reason, such as a device that does not match, on
# its own output; a failed extraction shows it.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(LIBRARY)
	@mkdir -p build/log
	signoff extract $(LIBRARY) $* > build/log/$*.extract.txt 2>&1 || { tail -20 build/log/$*.extract.txt; exit 1; }

# A study cell is not in the library, so its match runs under the
# matching configuration.
$(STUDY_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(MATCHING)
	@mkdir -p build/log
	signoff extract $(MATCHING) $* > build/log/$*.extract.txt 2>&1 || { tail -20 build/log/$*.extract.txt; exit 1; }

# BENCH TEMPLATE
build/template.spice: tech/template_spice.tcl tech/template.tcl $(CELLS:%=lef/%.lef)
	@mkdir -p build
	tclsh tech/template_spice.tcl $@ $(CELLS:%=lef/%.lef)

# BENCH RUNS
# signoff sim keeps one folder per bench, so the schematic run of a bench
# waits for its layout run; each run's decks and logs are copied out.
BENCH_RUNS := $(BENCHES:%=build/benches/layout/%.done)
SCHEMATIC_RUNS := build/benches/schematic/bias.done build/benches/schematic/buffer.done

# signoff sim exits 1 when a row is missed, which the sign-off run judges
# with signoff/pending; here a bench fails only when a run left no log
# with figures. The second argument names another configuration than the
# library's.
sim_folder = build/signoff/$(basename $(notdir $(or $(1),$(LIBRARY)))).sim.$*

define simulate
	@mkdir -p $(@D)
	@rm -rf $(call sim_folder,$(2)) $(@D)/$*
	-signoff sim $(or $(2),$(LIBRARY)) $* $(1) > $(@D)/$*.txt 2>&1
	@cp -r $(call sim_folder,$(2))/spec/$* $(@D)/$* || { tail -5 $(@D)/$*.txt; exit 1; }
	@for folder in $(@D)/$*/*/; do cp $(call sim_folder,$(2))/spice/.spiceinit $$folder; done
	@tclsh report/runs.tcl $(@D)/$* || { tail -5 $(@D)/$*.txt; exit 1; }
	@touch $@
endef

build/benches/layout/%.done: benches/%.sp $(wildcard benches/*.inc) $(EXTRACTED) $(LIBRARY) build/template.spice
	$(call simulate,)

# a bench that is a script
build/benches/layout/%.done: benches/%.tcl $(EXTRACTED) $(LIBRARY) build/template.spice
	$(call simulate,)

# a bench that is a study script, which reads the layouts as well
build/benches/layout/%.done: study/%.tcl $(EXTRACTED) $(GDS) $(LIBRARY)
	$(call simulate,)

# the load study reads its netlist with the gradient study's reader
build/benches/layout/loads.done: study/gradient.tcl benches/runs.tcl

# the wire study extracts the layouts with the centroid study's Magic step
build/benches/layout/wirecap.done: study/flatten.tcl

# the wake-up bench of the PMOS-load sleep latch
build/benches/layout/wake_p.done: build/benches/layout/%.done: benches/wake.tcl $(EXTRACTED) $(LIBRARY) build/template.spice
	$(call simulate,)

build/benches/schematic/%.done: build/benches/layout/%.done $(NETLISTS)
	$(call simulate,--schematic)

# the block bench, on the routed block's extraction
build/benches/block/clockpath.done: build/benches/block/%.done: benches/clockpath.tcl benches/divider.tcl \
    benches/tracks.tcl benches/runs.tcl $(BLOCK) $(BLOCK_VIEWS) build/extracted/cml_buf_x1.spice build/extracted/cml_bias.spice
	$(call simulate,,$(BLOCK))

# the gradient bench of the matching study, which reads both layouts
build/benches/matching/gradient.done: build/benches/matching/%.done: study/%.tcl benches/runs.tcl $(MATCHING) \
    build/gds/cml_dlatch_r.gds build/gds/cml_dlatch_r_aabb.gds build/extracted/cml_bias.spice
	$(call simulate,,$(MATCHING))

# REPORT TABLES
# The tree is dirty only where files beyond doc/ differ, since the tables
# being written are in doc/.
RUN_TEXT = on tree $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo -dirty), $$(date -u +%Y-%m-%d)

report: install $(BENCH_RUNS) build/benches/matching/gradient.done build/block/cml_clockpath.odb build/benches/block/clockpath.done
	tclsh report/block.tcl doc/datasheet.md build/block/flow.log "\`make block\` $(RUN_TEXT)" \
	    build/benches/block build/benches/layout "\`signoff sim $(BLOCK) clockpath\` and \`signoff sim $(LIBRARY) divider\` $(RUN_TEXT)"
	tclsh report/datasheet.tcl doc/datasheet.md build/benches/layout lef \
	    "\`signoff sim $(LIBRARY) BENCH\` $(RUN_TEXT)"
	tclsh report/study.tcl doc/report.md build/benches/layout $(LIBRARY) \
	    "\`signoff sim $(LIBRARY) BENCH\` $(RUN_TEXT)"
	tclsh report/standby.tcl doc/report.md build/benches/layout \
	    "\`signoff sim $(LIBRARY) standby\` $(RUN_TEXT)"
	tclsh report/matching.tcl doc/report.md build/benches/matching \
	    "\`signoff sim $(MATCHING) gradient\` $(RUN_TEXT)"
	tclsh report/wirecap.tcl doc/report.md build/benches/layout $(LIBRARY) \
	    "\`signoff sim $(LIBRARY) wirecap\` $(RUN_TEXT)"
	tclsh report/loads.tcl doc/report.md build/benches/layout \
	    "\`signoff sim $(LIBRARY) loads\` $(RUN_TEXT)"

# CORNERS BEYOND CI
# The command exits 1 when a row fails that signoff/pending does not list;
# the table is written either way so that it shows the row.
corners: views build/template.spice $(BLOCK_VIEWS)
	@mkdir -p build
	signoff run benches/corners.toml --only spec > build/corners.txt 2>&1; status=$$?; \
	tail -3 build/corners.txt; \
	signoff run benches/block_corners.toml --only spec > build/block_corners.txt 2>&1 || status=1; \
	grep '^row\|^SIGNOFF' build/block_corners.txt | grep -v ', met:' | tail -20; \
	tclsh report/corners.tcl doc/corners.md build/signoff/corners \
	    "\`signoff run benches/corners.toml --only spec\` $(RUN_TEXT)" && exit $$status

# INPUT EDGE
# The table is committed; make edge takes it again from the extracted
# buffer, and is kept out of views so that a build does not rewrite it.
edge: build/extracted/cml_buf_x1.spice build/extracted/cml_bias.spice lef/cml_buf_x1.lef
	tclsh char/edge.tcl $(LIBRARY) signoff/edge.toml build/edge

# RANDOM OFFSET
# Out of CI, about four minutes: the track pair's offset over mismatch
# samples at fixed seeds; it rewrites its own table in the report.
montecarlo: build/extracted/cml_dlatch_r.spice build/extracted/cml_bias.spice build/gds/cml_dlatch_r.gds
	tclsh study/montecarlo.tcl $(LIBRARY) build/montecarlo
	tclsh report/montecarlo.tcl doc/report.md build/montecarlo/montecarlo.log \
	    "\`make montecarlo\` $(RUN_TEXT)"

# CLK-TO-Q BANDS
# Out of CI, about six minutes on 2 cores: CLK to Q of every latch with a
# capacitor added on Q, on Q_b or between them, at the temperatures of
# the CI rows, and of cml_dlatch_r with equal capacitors on both outputs.
# study/bands.tcl rewrites the band table of the datasheet, and fails
# when a band differs from the limits of its row.
BAND_BENCHES := probe_r probe_r_sleep probe_p probe_p_sleep
BAND_TEMPS := tt:27 ss:-40,125
BAND_PROBES := clean cq=2f cqb=2f cqq=1f
BAND_LINEAR := 0.5f,1f,2f,4f

bands: $(EXTRACTED) benches/bands.toml benches/latch.inc benches/probe.inc $(BAND_BENCHES:%=benches/%.sp) $(LIBRARY)
	@rm -rf build/bands && mkdir -p build/bands
	@for point in $(BAND_TEMPS); do corner=$${point%%:*}; temps=$${point#*:}; \
	    for probe in $(BAND_PROBES); do \
	        at="--at temp=$$temps"; test $$probe = clean || at="$$at --at $$probe"; \
	        folder=build/bands/$$corner.$${probe%%=*}; \
	        echo "signoff sim benches/bands.toml $(BAND_BENCHES) --corner $$corner $$at -j 2"; \
	        signoff sim benches/bands.toml $(BAND_BENCHES) --corner $$corner $$at -j 2 --out $$folder > $$folder.txt 2>&1 || \
	            { tail -5 $$folder.txt; exit 1; }; \
	    done; \
	done
	signoff sim benches/bands.toml probe_r --corner tt --at temp=27 --at cboth=$(BAND_LINEAR) -j 2 \
	    --out build/bands/tt.cboth > build/bands/tt.cboth.txt 2>&1 || { tail -5 build/bands/tt.cboth.txt; exit 1; }
	tclsh study/bands.tcl doc/datasheet.md $(LIBRARY) build/bands \
	    "\`make bands\` $(RUN_TEXT)"

# CHARACTERISATION
CHAR := $(filter-out char/edge.tcl,$(wildcard char/*.tcl)) $(LIBRARY) signoff/edge.toml signoff/abba_latch.limits.toml

define characterise
build/char/$(1)/$(2)/$(1).lib: $(CHAR) $(EXTRACTED) lef/$(1).lef
	tclsh char/characterise.tcl $(LIBRARY) $(1) $(2) build/char > /dev/null
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call characterise,$(cell),$(corner)))))

define assemble
build/lib/abba_latch_$(1).lib: $(CHAR) $(CELLS:%=lef/%.lef) $(foreach cell,$(CELLS),build/char/$(cell)/$(1)/$(cell).lib)
	@mkdir -p build/lib
	tclsh char/assemble.tcl $(LIBRARY) $(1) build/char $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call assemble,$(corner))))

# TESTS
# The own tests and the sign-off run share the cores once every view is built.
test:
	$(MAKE) views
	$(MAKE) checks

# The sign-off run simulates every bench, and the own tests read its runs,
# so that CI simulates each bench once. Should the sign-off run fail before
# its benches, the tests simulate them through make.
checks:
	@status=0; $(MAKE) signoff || status=1; $(MAKE) adopt || true; $(MAKE) unit || status=1; exit $$status

# Every file runs, also after one fails, so that .ci/run can count them all.
TESTS := tests/count.test tests/template.test tests/report.test tests/study.test \
    tests/char.test tests/figures.test tests/independent.test tests/divider.test \
    tests/standby.test tests/wake.test tests/row.test tests/centroid.test tests/gradient.test \
    tests/abutment.test tests/block.test tests/clockpath.test tests/wirecap.test tests/loads.test tests/bands.test tests/latch_runs.test

# Each test file and the independent bench run as jobs of their own, so
# that make -j spreads them over the cores; each leaves its output and its
# exit status in build/unit, and the outputs are printed in order.
UNIT_JOBS := $(TESTS:tests/%.test=%) independent_bench

unit: build/template.spice $(BENCH_RUNS) $(SCHEMATIC_RUNS) $(STUDY_CELLS:%=build/gds/%.gds) build/gds/cml_row.gds $(BLOCK_VIEWS)
	@rm -rf build/unit && mkdir -p build/unit
	@$(MAKE) --no-print-directory -k $(UNIT_JOBS:%=build/unit/%.status) || true
	@status=0; for job in $(UNIT_JOBS); do \
	    cat build/unit/$$job.log; \
	    test "$$(cat build/unit/$$job.status 2> /dev/null)" = 0 || { echo "unit: $$job failed"; status=1; }; \
	done; exit $$status

build/unit/independent_bench.status:
	@echo "tclsh check/independent.tcl" > build/unit/independent_bench.log
	@tclsh check/independent.tcl >> build/unit/independent_bench.log 2>&1; echo $$? > $@

build/unit/%.status:
	@echo "tclsh tests/$*.test" > build/unit/$*.log
	@tclsh tests/$*.test >> build/unit/$*.log 2>&1; echo $$? > $@

test-files:
	@echo $(TESTS)

SIGNOFF_RUNS := build/signoff/abba_latch

adopt:
	@for bench in $(BENCHES); do \
	    test -d $(SIGNOFF_RUNS)/spec/$$bench || { echo "adopt: the sign-off run left no $$bench runs"; exit 1; }; \
	    mkdir -p build/benches/layout && rm -rf build/benches/layout/$$bench; \
	    cp -r $(SIGNOFF_RUNS)/spec/$$bench build/benches/layout/$$bench; \
	    for folder in build/benches/layout/$$bench/*/; do cp $(SIGNOFF_RUNS)/spice/.spiceinit $$folder; done; \
	    tclsh report/runs.tcl build/benches/layout/$$bench || exit 1; \
	    touch build/benches/layout/$$bench.done; \
	done

# The configurations run side by side, so that one fills the cores that
# the end of another's spec check leaves idle; their outputs are printed in
# order.
SIGNOFF_STATUS := $(CONFIGS:signoff/%.toml=build/signoff/%.status)

signoff: build/template.spice $(BLOCK_VIEWS)
	@rm -f $(SIGNOFF_STATUS)
	@$(MAKE) --no-print-directory -k $(SIGNOFF_STATUS) || true
	@status=0; for config in $(CONFIGS:signoff/%.toml=%); do \
	    cat build/signoff/$$config.txt; \
	    test "$$(cat build/signoff/$$config.status 2> /dev/null)" = 0 || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

build/signoff/%.status:
	@mkdir -p build/signoff
	@signoff run signoff/$*.toml > build/signoff/$*.txt 2>&1; echo $$? > $@

clean:
	rm -rf build
