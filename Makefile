PYTHON ?= python3
CELLS := toula_bias toula_ota toula_boost toula_pass toula_miller toula_divider toula_cout
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function regulation quiescent stability load_step supply_rejection power_up dropout bias_startup ota_gain

.PHONY: all typical build netlists layout merged pictures plots tables sizing model records trim_record test pytest signoff crossings clean

all: typical

# whole regulator at the typical corner
typical: netlists layout merged
	@for bench in $(TYPICAL_BENCHES); do \
	  signoff sim signoff/toula.toml $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

build: netlists layout merged tables sizing

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# drawn cells: each script places the kit's devices and draws its own wires
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/toula_*.tcl))

layout: $(LAYOUTS)

# pictures of the drawn cells, committed under doc/layout
pictures: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/toula_*.gds

# datasheet curves at tt, committed under doc/datasheet
plots: netlists layout merged
	$(PYTHON) tools/datasheet_plots.py

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/layout/$*.log; exit 1; }

# Magic's extraction of the drawn transistor cells with their parallel fingers merged, which the
# main configuration simulates (its extracted key)
MERGED := $(patsubst %,build/merged/%.spice,toula_bias toula_ota toula_pass)

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds tools/merge_fingers.py signoff/%.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

tables: build/gmid/.done

build/gmid/.done: tools/gmid_tables.py tools/kit.py
	$(PYTHON) tools/gmid_tables.py --out build/gmid
	@touch $@

sizing: tables netlists
	$(PYTHON) tools/sizing.py

# Verilog-A model of the whole regulator; the model bench compiles its own copy
model: build/model/toula.osdi

build/model/toula.osdi: model/toula.va
	@mkdir -p build/model
	openvaf $< -o $@

# the fitted model alone at four corners, outside CI, written to runs/model_records.md
RECORDS_COMMAND := signoff sim signoff/toula.toml model_records --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/signoff

records: netlists layout merged
	@mkdir -p build/records
	@date=$$(date -u '+%Y-%m-%d %H:%M UTC'); start=$$(date +%s); \
	$(RECORDS_COMMAND) >build/records/log.txt 2>&1; status=$$?; cat build/records/log.txt; \
	$(PYTHON) tools/model_records.py --folder build/records/signoff --command "$(RECORDS_COMMAND)" \
	  --date "$$date" --seconds $$(( $$(date +%s) - start )) --status $$status --output runs/model_records.md

# the production trim on 30 simulated dies at four corners, written to runs/trim.md
TRIM_COMMAND := signoff sim signoff/toula.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/trim/signoff

trim_record: netlists layout merged
	@mkdir -p build/trim
	@date=$$(date -u '+%Y-%m-%d %H:%M UTC'); start=$$(date +%s); \
	$(TRIM_COMMAND) >build/trim/log.txt 2>&1; status=$$?; cat build/trim/log.txt; \
	$(PYTHON) tools/trim_record.py --folder build/trim/signoff --command "$(TRIM_COMMAND)" \
	  --date "$$date" --seconds $$(( $$(date +%s) - start )) --status $$status --output runs/trim.md

# every ordered pair of trim codes at three loads and four corners, outside CI, written to runs/trim_sweep.md
TRIM_SWEEP_COMMAND := signoff sim signoff/toula.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_hot --at iload=0,10u,2m -j 3 --out build/trim_sweep/signoff

.PHONY: trim_sweep
trim_sweep: netlists layout merged
	@mkdir -p build/trim_sweep
	@date=$$(date -u '+%Y-%m-%d %H:%M UTC'); start=$$(date +%s); \
	$(TRIM_SWEEP_COMMAND) >build/trim_sweep/log.txt 2>&1; status=$$?; cat build/trim_sweep/log.txt; \
	$(PYTHON) tools/trim_sweep.py --folder build/trim_sweep/signoff --command "$(TRIM_SWEEP_COMMAND)" \
	  --date "$$date" --seconds $$(( $$(date +%s) - start )) --status $$status --output runs/trim_sweep.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout merged
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build

# block benches and short regulator benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_hot_low_rc ff_cold_high_rc
CROSSING_BENCHES := bias_startup ota_clamp pass_dc function stability load_step long_settle boost_trip boost_rest boost_band trim_steps

crossings: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim runs/crossings.toml $$bench --corner $$corner 2>&1 | grep -v '^Not a sign-off'; \
	done; done | tee build/crossings/log.txt
