PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT
PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# xschem drops netlists when parallel runs share a HOME without .xschem
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem'

PASSIVES := cc rz rs rq cq ccm
GROUPS := input_pair sinks output_1 output_2 mirror cmfb fold cascodes bias_p bias_n iq_mirror \
	switches_n switches_p cm_cascode cm_cascode_bias cm_cascode_diode cascode_bias iq_ref
GDS := $(GROUPS:%=build/gds/%.gds) $(PASSIVES:%=build/gds/%.gds)
SIZES := build/design/adc_driver.sizes.tcl
VIEWS := adc_driver.sch adc_driver.sym op.sch ac.sch fft.sch settle.sch offset.sch
TEMPLATES := ac.sch loop.sch op.sch fft.sch settle.sch offset.sch spiceinit
CACE_FILES := build/cace/adc_driver.yaml $(TEMPLATES:%=build/cace/templates/%)
CACE_VERSION := 2.13.0
CACE_VENV := build/cace/venv
CACE_CORNERS ?= tt ss_hot
DESIGN := $(SIZES) build/design/adc_driver.predicted.tcl build/design/adc_driver.spice \
	$(VIEWS:%=build/xschem/%) $(CACE_FILES) $(GROUPS:%=build/netlist/groups/%.spice) \
	$(PASSIVES:%=build/netlist/groups/%.spice)
BENCHES := op ac fft settle offset
ENGINE := $(wildcard engine/*.tcl) spec/adc_driver.tcl

.PHONY: all size schematics update-views update-fixture bench-engine mc500 cm-groups cace layout pex check-layout test \
	test-own test-engine signoff compare clean

all: tables size schematics layout pex check-layout
	@cat build/design/adc_driver.table.txt

include tables/tables.mk

size: $(DESIGN)
	@cat build/design/adc_driver.table.txt

# one engine run writes the sizes, the predictions and both netlists
$(DESIGN) &: $(ENGINE) $(TABLE_FILES) build/tables/pelgrom.tsv build/tables/passives.tsv
	@mkdir -p build/design
	tclsh engine/rimfire.tcl size adc_driver > build/design/adc_driver.table.txt

schematics: build/netlist/adc_driver.spice $(BENCHES:%=build/netlist/%.spice)

# xschem writes the top level as comments unless lvs_netlist is set, which drops mult, so the subckt lines are
# restored here
build/netlist/adc_driver.spice: build/xschem/adc_driver.sch build/xschem/adc_driver.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N adc_driver.top.spice $<
	sed -e 's/^\*\*\.subckt adc_driver /.subckt adc_driver /' -e 's/^\.end$$/.ends/' \
		$(@D)/adc_driver.top.spice > $@
	@grep -q '^\.subckt adc_driver ' $@ && grep -q '^\.ends$$' $@

build/netlist/%.spice: build/xschem/%.sch build/xschem/adc_driver.sch build/xschem/adc_driver.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

# copies the built views, the CACE datasheet and templates, and the last report of make cace onto the committed ones;
# never run in CI
update-views: $(VIEWS:%=build/xschem/%) $(CACE_FILES)
	@test -s build/cace/report.md || { echo "update-views: no build/cace/report.md, run make cace first"; exit 1; }
	@mkdir -p xschem cace/templates
	cp $(VIEWS:%=build/xschem/%) xschem/
	cp build/cace/adc_driver.yaml cace/
	cp $(TEMPLATES:%=build/cace/templates/%) cace/templates/
	cp build/cace/report.md doc/adc_driver_cace.md

# the datasheet's benches at CACE_CORNERS: CACE where it installs into build/cace/venv from the package registry,
# else the plain ngspice path, then the report and its cross-check with the last whole sign-off run, which must exist
cace: $(CACE_FILES) schematics
	@test -s build/signoff/adc_driver/spec/values.csv || \
		{ echo "make cace: no whole sign-off run to cross-check against, run make signoff first"; exit 1; }
	@rm -f build/cace/install.txt
	@if [ ! -x $(CACE_VENV)/bin/cace ]; then \
		if [ -z "$(PYTHON)" ]; then \
			echo "PYTHON_EXE is not set, so there is no Python for CACE" > build/cace/install.txt; \
		elif ! { $(PYTHON) -m venv $(CACE_VENV) && $(CACE_VENV)/bin/pip install --no-cache-dir -q cace==$(CACE_VERSION); } \
				> build/cace/install.log 2>&1; then \
			echo "pip did not install cace==$(CACE_VERSION): $$(tail -1 build/cace/install.log)" > build/cace/install.txt; \
			rm -f $(CACE_VENV)/bin/cace; \
		fi; \
	fi
	@test ! -s build/cace/install.txt || echo "make cace: CACE did not install, every bench takes the plain ngspice path: $$(cat build/cace/install.txt)"
	tclsh engine/rimfire.tcl cace adc_driver --corners "$(CACE_CORNERS)" --cace $(CACE_VENV)/bin/cace

# copies the engine's predictions onto the fixture that tests/engine.test holds them against; never run in CI
update-fixture: build/design/adc_driver.predicted.tcl
	cp $< tests/cases/adc_driver.predicted.tcl

# the engine against one loop bench simulation, seconds per point and their ratio; outside CI, never a timed test
bench-engine: build/netlist/adc_driver.spice $(TABLE_FILES)
	tclsh engine/benchmark.tcl

# 500 fixed-seed mismatch samples of the offset bench on the schematic, then their mean, sigma and worst; outside CI
mc500: schematics
	signoff sim signoff/adc_driver.toml offset --samples 500 --schematic
	tclsh benches/montecarlo.tcl build/signoff/adc_driver.sim.offset/spec/offset 500

# the output common-mode error of the CI samples group by group, the rest of the mismatch silenced, beside the engine's
# parts; after a whole sign-off run, outside CI
cm-groups: JOBS ?= $(shell nproc)
cm-groups: build/design/adc_driver.predicted.tcl
	tclsh benches/cm_groups.tcl build/signoff/adc_driver/spec/offset 30 build/design/adc_driver.predicted.tcl \
		build/cm_groups $(JOBS)

layout: $(GDS) build/gds/adc_driver.gds

# the matched groups from one generator, and the passives, each group a cell of its own
define draw
	@mkdir -p $(@D) build/layout/$*
	cd build/layout/$* && SIZES=$(CURDIR)/$(SIZES) GROUP=$* GDS=$(CURDIR)/$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -h '^$*:' build/layout/$*/magic.log
	@test -s $@
endef

$(GROUPS:%=build/gds/%.gds): build/gds/%.gds: layout/matched_group.tcl layout/common.tcl $(SIZES)
	$(draw)

$(PASSIVES:%=build/gds/%.gds): build/gds/%.gds: layout/passives.tcl layout/common.tcl $(SIZES)
	$(draw)

# the amplifier's top cell: the group cells placed in rows and routed in the channels between them
build/gds/adc_driver.gds: layout/adc_driver.tcl layout/common.tcl $(GDS)
	@mkdir -p build/layout/adc_driver
	cd build/layout/adc_driver && CELLS=$(CURDIR)/build/gds GDS=$(CURDIR)/$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -h '^adc_driver:' build/layout/adc_driver/magic.log
	@test -s $@

# the netlist that sign-off simulates: Magic's R and C extraction from signoff extract (the project's own netlist left
# out by -D), its fingers merged and its wiring reduced to the nodes where the merged devices meet
pex: build/pex/adc_driver.spice

build/pex/adc_driver.spice: build/gds/adc_driver.gds build/netlist/adc_driver.spice layout/pex_reduce.py
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set: no Python with numpy"; exit 1; }
	@mkdir -p $(@D)
	signoff extract -D own_extraction= signoff/adc_driver.toml adc_driver
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) layout/pex_reduce.py build/extracted/adc_driver.spice $@ \
		--order build/netlist/adc_driver.spice

# the layout rules on every matched group whose two devices the rules can name, and the symmetry of the extraction
check-layout: $(GDS) build/gds/adc_driver.gds $(GROUPS:%=build/netlist/groups/%.spice) build/netlist/adc_driver.spice
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set: no Python with the klayout module"; exit 1; }
	$(PYTHON) checks/layout_rules.py build/gds/input_pair.gds --cell input_pair --group vinp,vinn
	$(PYTHON) checks/layout_rules.py build/gds/mirror.gds --cell mirror --group mirror_p,mirror_n --drains voutp,voutn
	$(PYTHON) checks/layout_rules.py build/gds/cmfb.gds --cell cmfb --group cm_sense,vocm
	$(PYTHON) checks/layout_rules.py build/gds/sinks.gds --cell sinks --drains first_p,first_n
	$(PYTHON) checks/layout_rules.py build/gds/output_1.gds --cell output_1 --drains voutp,cascode_n
	$(PYTHON) checks/layout_rules.py build/gds/output_2.gds --cell output_2 --drains voutn,cascode_p
	$(PYTHON) checks/layout_rules.py build/gds/fold.gds --cell fold --drains cascode_p,cascode_n
	$(PYTHON) checks/layout_rules.py build/gds/cascodes.gds --cell cascodes --drains mirror_n,mirror_p
	$(PYTHON) checks/layout_rules.py build/gds/bias_p.gds --cell bias_p --drains tail,bias_p
	$(PYTHON) checks/layout_rules.py build/gds/bias_n.gds --cell bias_n --drains bias_p,ibias
	$(PYTHON) checks/layout_rules.py build/gds/iq_mirror.gds --cell iq_mirror --drains iq_ctrl,iq_sense
	signoff extract signoff/adc_driver.toml input_pair sinks mirror fold cascodes
	tclsh checks/symmetry.tcl build/extracted/input_pair.spice --gates vinp,vinn --drains first_p,first_n
	tclsh checks/symmetry.tcl build/extracted/sinks.spice --drains first_p,first_n
	tclsh checks/symmetry.tcl build/extracted/mirror.spice --gates mirror_p,mirror_n --drains voutp,voutn
	tclsh checks/symmetry.tcl build/extracted/mirror.spice --drains mirror_p,mirror_n
	tclsh checks/symmetry.tcl build/extracted/fold.spice --drains cascode_p,cascode_n
	tclsh checks/symmetry.tcl build/extracted/cascodes.spice --drains mirror_p,mirror_n

# every step runs, so one failure does not hide the others
test:
	@status=0; \
	for target in all test-own signoff compare cace; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || status=1; \
		echo "time $$target: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

test-own:
	tclsh tests/all.tcl

test-engine:
	tclsh tests/all.tcl engine

signoff:
	@status=0; \
	for config in adc_driver level_shifter; do \
		start=$$(date +%s); \
		signoff run signoff/$$config.toml || status=1; \
		echo "time signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# predicted beside simulated, from the values of the last whole sign-off run of the amplifier
compare: build/design/adc_driver.predicted.tcl
	tclsh engine/rimfire.tcl compare adc_driver

clean:
	rm -rf build
