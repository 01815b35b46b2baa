# bilevel-clamp build and test

SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3
BENCH ?=
CONFIG ?= signoff/bilevel_clamp.toml

LOGS := build/test

.PHONY: sim test crossings mc clean layout layout_png lvs pex model datasheet

# Run the benches on the schematic leaves, or with EXTRACTED=1 on the drawn ones
sim: $(if $(EXTRACTED),lvs)
	@tclsh scripts/sim.tcl --config $(CONFIG) --corner '$(CORNER)' --temp '$(TEMP)' --vdd '$(VDD)' $(if $(BENCH),--bench '$(BENCH)') --schematic $(if $(EXTRACTED),0,1)

test:
	@passed=0
	failed=0
	rm -rf $(LOGS)
	mkdir -p $(LOGS)

	# draw and match every cell, then measure the kit rules on it
	echo "test: make lvs (log in $(LOGS)/lvs.log)"
	if $(MAKE) --no-print-directory lvs </dev/null > $(LOGS)/lvs.log 2>&1; then
		grep -E '^(layout|lvs|pex_netlist|well_junctions):' $(LOGS)/lvs.log
		echo "test: make lvs passed"
		passed=$$((passed + 1))
	else
		tail -n 20 $(LOGS)/lvs.log
		echo "test: make lvs failed"
		failed=$$((failed + 1))
	fi
	echo "test: rule check on build/gds"
	if tclsh scripts/rule_check.tcl $(foreach cell,$(CELLS) $(TOP),build/gds/$(cell).gds) </dev/null 2>&1 | tee $(LOGS)/rule_check.log; then
		echo "test: rule check passed"
		passed=$$((passed + 1))
	else
		echo "test: rule check failed"
		failed=$$((failed + 1))
	fi

	# run each sign-off configuration
	configs=$$(ls signoff/*.toml 2>/dev/null | grep -v '\.limits\.toml$$')
	if [ -z "$$configs" ]; then
		echo "test: no sign-off configuration in signoff/"
		failed=$$((failed + 1))
	fi
	for config in $$configs; do
		name=$$(basename $$config .toml)
		log=$(LOGS)/signoff_$$name.log
		echo "test: signoff run $$config (log in $$log)"
		if ! command -v signoff >/dev/null; then
			echo "test: signoff is not installed" | tee $$log
		else
			signoff run $$config </dev/null 2>&1 | tee $$log
		fi
		verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1)
		if [[ "$$verdict" =~ ^SIGNOFF\ (PASS|OPEN) ]]; then
			echo "test: $$config passed"
			passed=$$((passed + 1))
		else
			echo "test: $$config failed"
			failed=$$((failed + 1))
		fi
	done

	# run the project tests
	tests=tests/test_figures.tcl
	for file in tests/test_*.tcl; do
		if [ -e "$$file" ] && [ "$$file" != tests/test_figures.tcl ]; then
			tests="$$tests $$file"
		fi
	done
	for file in $$tests; do
		name=$$(basename $$file .tcl)
		log=$(LOGS)/$$name.log
		echo "test: tclsh $$file (log in $$log)"
		if [ ! -f $$file ]; then
			echo "test: $$file is missing" | tee $$log
			status=1
		elif ! command -v tclsh >/dev/null; then
			echo "test: tclsh is not installed" | tee $$log
			status=1
		else
			tclsh $$file </dev/null 2>&1 | tee $$log
			status=$$?
		fi
		if [ $$status -eq 0 ]; then
			echo "test: $$file passed"
			passed=$$((passed + 1))
		else
			echo "test: $$file failed (exit $$status)"
			failed=$$((failed + 1))
		fi
	done

	# print the pending list
	echo "test: signoff/pending"
	if [ -f signoff/pending ]; then
		cat signoff/pending
	else
		echo "(no pending list)"
	fi

	echo "$$passed passed, $$failed failed"
	[ $$failed -eq 0 ]

CROSSINGS ?= ff_wcs_hot ss_bcs_cold ff_hot_low ss_cold
CROSSING_BENCHES ?= trigger trigger_temp hold hbm release dc_release ramp_fast ramp_slow overshoot edges step leak function

crossings: lvs
	@mkdir -p build
	log=build/crossings.log
	: > $$log
	for corner in $(CROSSINGS); do
		for bench in $(CROSSING_BENCHES); do
			echo "crossings: $$bench at $$corner" | tee -a $$log
			signoff sim sims/crossings.toml $$bench --corner $$corner </dev/null 2>&1 | tee -a $$log
		done
	done
	echo "crossings: rows missed or not measured"
	grep -E '^row .*(missed|not measured)' $$log || echo "crossings: none"

MC_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
MC_SAMPLES ?= 100

# Run each bench at its corners, then print the lowest and highest sample of each figure
mc: lvs
	@mkdir -p build
	log=build/mc.log
	: > $$log
	corners=$$(echo $(MC_CORNERS) | tr ' ' ,)
	runs="trigger:$$corners hold:$$corners edges:ff_hot,ff_cold release:ss_cold dc_release:ff_hot"
	for run in $$runs; do
		bench=$${run%%:*}
		for corner in $$(echo $${run#*:} | tr , ' '); do
			echo "mc: $$bench at $$corner, $(MC_SAMPLES) fixed-seed samples" | tee -a $$log
			signoff sim $(CONFIG) $$bench --corner $$corner --samples $(MC_SAMPLES) </dev/null 2>&1 | tee -a $$log
		done
	done
	echo "mc: worst samples, as lowest..highest of each figure"
	grep -E '^[a-z_]+ [a-z_]+ mismatch:' $$log || { echo "mc: no mismatch line found in $$log"; exit 1; }
	grep -qE '^row .*(missed|not measured)' $$log && { echo "mc: rows missed, see $$log"; exit 1; } || echo "mc: no row missed"

CELLS ?= detector thyristor clamp flag reverse_diode
TOP ?= bilevel_clamp
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Draw each cell and then the top from them, add the resistor marker layers, and print each size
layout:
	@mkdir -p build/gds
	for cell in $(CELLS) $(TOP); do
		[ -f layout/$$cell.tcl ] || { echo "layout: layout/$$cell.tcl is missing"; exit 1; }
		echo "layout: $$cell"
		rm -f build/gds/$$cell.gds
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl </dev/null > build/gds/$$cell.log 2>&1
		status=$$?
		if [ $$status -ne 0 ] || [ ! -s build/gds/$$cell.gds ]; then
			tail -n 20 build/gds/$$cell.log
			echo "layout: $$cell failed (exit $$status), see build/gds/$$cell.log"
			exit 1
		fi
		$(PYTHON_EXE) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); box = layout.top_cell().dbbox(); print("layout: %s is %.2f um x %.2f um" % (layout.top_cell().name, box.width(), box.height()))' build/gds/$$cell.gds || exit 1
	done

# Plot each drawn cell into doc/layout
layout_png: layout
	@mkdir -p doc/layout
	for cell in $(CELLS) $(TOP); do
		$(PYTHON_EXE) scripts/render_layout.py build/gds/$$cell.gds doc/layout/$$cell.png || exit 1
	done

# Match each drawn cell against its schematic, and write its netlist with the resistor bodies
# Magic finds no device in the kit's ESD diodes, so a cell that holds one is extracted for its wiring
# against a copy of its schematic without them (build/wires), they are put back into its netlist,
# and the kit's KLayout deck matches the whole cell through signoff run.
lvs: layout
	@match_by_deck() {
		signoff run $$1 --only lvs,pex --out build/gds/$$2.deck </dev/null 2>&1 | tee -a build/gds/$$2.lvs.log
		grep -q '^PASS  lvs' build/gds/$$2.lvs.log && grep -q '^PASS  pex' build/gds/$$2.lvs.log
	}
	tclsh scripts/esd_devices.tcl strip spice build/wires || { echo "lvs: copying the schematics without ESD devices failed"; exit 1; }
	for cell in $(CELLS); do
		echo "lvs: $$cell"
		own=$$(grep -c '^netlist = ' signoff/$$cell.toml)
		esd=$$(cmp -s spice/$$cell.sp build/wires/$$cell.sp || echo yes)
		signoff extract signoff/$$cell.toml $$cell $$([ $$own -gt 0 ] && echo -D netlist=) $${esd:+-D schematic=build/wires/$$cell.sp} </dev/null 2>&1 | tee build/gds/$$cell.lvs.log
		[ $${PIPESTATUS[0]} -eq 0 ] || { echo "lvs: $$cell does not match its schematic"; exit 1; }
		if [ $$own -gt 0 ]; then
			tclsh scripts/pex_netlist.tcl build/extracted/$$cell.spice build/pex/$$cell.spice || { echo "lvs: netlist of $$cell failed"; exit 1; }
		fi
		if [ -n "$$esd" ]; then
			tclsh scripts/esd_devices.tcl add spice/$$cell.sp build/pex/$$cell.spice build/pex/$$cell.spice || { echo "lvs: ESD devices of $$cell failed"; exit 1; }
			match_by_deck signoff/$$cell.toml $$cell || { echo "lvs: $$cell does not match its schematic in the kit's deck"; exit 1; }
		fi
		echo "lvs: $$cell matches spice/$$cell.sp"
	done
	# Extract the clamp again with capacitance only, and merge its fingers for the whole clamp's benches
	echo "lvs: clamp with capacitance only"
	signoff extract signoff/bilevel_clamp.toml clamp -D clamp_netlist= </dev/null 2>&1 | tee build/gds/clamp.c.lvs.log
	[ $${PIPESTATUS[0]} -eq 0 ] || { echo "lvs: clamp does not match its schematic"; exit 1; }
	tclsh scripts/pex_netlist.tcl build/extracted/clamp.spice build/pex/clamp.spice || { echo "lvs: netlist of clamp failed"; exit 1; }

	# Match the top, then add the string wells' junctions and the leaves' ESD devices to its netlist
	esd_cells=$$(for cell in $(CELLS); do cmp -s spice/$$cell.sp build/wires/$$cell.sp || echo $$cell; done)
	for cell in $(TOP); do
		echo "lvs: $$cell"
		signoff extract signoff/$${cell}_top.toml $$cell -D netlist= -D schematic=build/wires/$${cell}_top.sp </dev/null 2>&1 | tee build/gds/$$cell.lvs.log
		[ $${PIPESTATUS[0]} -eq 0 ] || { echo "lvs: $$cell does not match spice/$${cell}_top.sp"; exit 1; }
		tclsh scripts/pex_netlist.tcl build/extracted/$$cell.spice build/pex/$$cell.body.spice || { echo "lvs: netlist of $$cell failed"; exit 1; }
		tclsh scripts/well_junctions.tcl build/gds/$$cell.gds build/pex/$$cell.body.spice build/pex/$$cell.spice || { echo "lvs: well junctions of $$cell failed"; exit 1; }
		if [ -n "$$esd_cells" ]; then
			for leaf in $$esd_cells; do
				tclsh scripts/esd_devices.tcl add spice/$$leaf.sp build/pex/$$cell.spice build/pex/$$cell.spice || { echo "lvs: ESD devices of $$leaf in $$cell failed"; exit 1; }
			done
			match_by_deck signoff/$${cell}_top.toml $$cell || { echo "lvs: $$cell does not match spice/$${cell}_top.sp in the kit's deck"; exit 1; }
		fi
		echo "lvs: $$cell matches spice/$${cell}_top.sp"
	done

# Run each cell's bench on the extracted and the schematic netlists at one corner
pex: lvs
	@tclsh scripts/pex.tcl --cells '$(CELLS)' --top '$(TOP)' --corner '$(CORNER)' --temp '$(TEMP)' --vdd '$(VDD)' $(if $(BENCH),--bench '$(BENCH)')

# Fit the model at one corner and run it beside the transistors
model: lvs
	@case '$(CORNER)' in
		tt) corner=tt ;;
		ss|ff) if [ '$(TEMP)' -le 27 ] 2>/dev/null; then corner=$(CORNER)_cold; else corner=$(CORNER)_hot; fi ;;
		*) echo "model: unknown CORNER '$(CORNER)', use tt, ss or ff"; exit 1 ;;
	esac
	mkdir -p build
	log=build/model_$$corner.log
	echo "model: block benches, fit and model at $$corner (log in $$log)"
	signoff sim $(CONFIG) model --corner $$corner --samples 0 </dev/null > $$log 2>&1
	status=$$?
	line=$$(grep -E "^model $$corner: " $$log | head -n 1)
	if [ -z "$$line" ]; then
		tail -n 20 $$log
		echo "model: no figures at $$corner (exit $$status)"
		exit 1
	fi
	printf '%s\n' "$${line#*: }" | tr ',' '\n' | sed 's/^ *//; s/=/ = /' > build/model_$$corner.txt
	echo "model: fitted parameters at $$corner"
	grep -vE '^(transistor|model)_|^trigger_err' build/model_$$corner.txt | sed 's/^/  /'
	echo "model: model against transistors at $$corner"
	grep -E '^(transistor|model)_|^trigger_err' build/model_$$corner.txt | sed 's/^/  /'
	grep -E '^row ' $$log
	! grep -qE '^row .*(missed|not measured)' $$log

PLOTS ?= 1
VALUES ?= build/signoff/bilevel_clamp/spec/values.csv
RUN ?=

# Plot the bench waveforms on the drawn leaves, then write doc/datasheet.md from the last sign-off run
datasheet: $(if $(filter 1,$(PLOTS)),lvs)
	@if [ "$(PLOTS)" = 1 ]; then
		tclsh scripts/plots.tcl --config signoff/bilevel_clamp.toml --out doc/plots || exit 1
	fi
	tclsh scripts/datasheet.tcl --values $(VALUES) --config signoff/bilevel_clamp.toml --out doc/datasheet.md \
		--plots doc/plots --crossings build/crossings.log --mc build/mc.log $(if $(RUN),--run '$(RUN)')

clean:
	rm -rf build
