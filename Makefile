# OSTAP build and verification

CELLS := mi_ota mi_ota_fol pseudo_res ap_cap bias_bank bias_ref
BENCHES := ac frange ftrim thd noise power startup impulse stab
BLOCK_BENCHES := ota allpass bank ref
CONFIG := signoff/ostap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := ss_0C_hv ff_70C_lv ss_0C_mimlow ff_70C_mimhigh
CROSSING_BENCHES := $(BLOCK_BENCHES) ac stab startup
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PACKAGES := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0

.PHONY: setup netlist layout lvs lvs_netlist typ corners blocks crossings test pytest signoff pending clean model mc200 stretch

# pinned Python packages, and the folder xschem needs in HOME
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	mkdir -p $(HOME)/.xschem

# netlist the xschem leaf cells
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

# LVS netlists: the leaves without the wire loads and well junctions that extraction replaces
LVS_CELLS := mi_ota mi_ota_fol pseudo_res ap_cap
lvs_netlist: build/lvs/allpass_inv.spice

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set lvs_ignore 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/lvs $<
	@test -s $@

build/lvs/allpass_inv.spice: spice/allpass_inv.spice $(LVS_CELLS:%=build/lvs/%.spice)
	cat spice/allpass_inv.spice > $@
	for cell in $(LVS_CELLS); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/lvs/$$cell.spice >> $@; \
	done

# the drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/allpass_inv.gds

build/layout/allpass_inv.gds: layout/allpass_inv.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/allpass_inv.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep "DRC errors" build/layout/magic.log
	@test -s $@

lvs: layout lvs_netlist
	signoff extract signoff/allpass_inv.toml allpass_inv

# every block bench at one corner
blocks: setup netlist layout lvs_netlist
	@rm -rf build/blocks/$(CORNER); mkdir -p build/blocks/$(CORNER); \
	for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) -j 2 \
	    --out build/blocks/$(CORNER)/$$bench 2>&1 | tee build/blocks/$(CORNER)/$$bench.log; \
	done; \
	$(PYTHON) -m ostap.benchruns $(CONFIG) $(CORNER) build/blocks/$(CORNER) $(BLOCK_BENCHES)

# every channel bench at one corner, without mismatch samples
# signoff sim exits 1 on a missed row too, so ostap.benchruns reads each run's log and values:
# a SIGNOFF ERROR, an ngspice error or a bench without its values fails the target; a missed row is printed.
corners: setup netlist layout lvs_netlist
	@rm -rf build/corners/$(CORNER); mkdir -p build/corners/$(CORNER); \
	for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 -j 2 \
	    --out build/corners/$(CORNER)/$$bench 2>&1 | tee build/corners/$(CORNER)/$$bench.log; \
	done; \
	$(PYTHON) -m ostap.benchruns $(CONFIG) $(CORNER) build/corners/$(CORNER) $(BENCHES)

# each block's shortest bench and the channel's ac, stab and start-up at the crossings of the specification's ranges
# Each run is read as in corners: only a bench that does not run or gives no value fails the target.
crossings: setup netlist layout lvs_netlist
	@rm -rf build/crossings; failed=""; \
	for corner in $(CROSSINGS); do \
	  mkdir -p build/crossings/$$corner; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 -j 2 \
	      --out build/crossings/$$corner/$$bench 2>&1 | tee build/crossings/$$corner/$$bench.log; \
	  done; \
	  $(PYTHON) -m ostap.benchruns $(CROSSING_CONFIG) $$corner build/crossings/$$corner $(CROSSING_BENCHES) \
	    || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a bench that gave no value:$$failed"; exit 1; fi

typ:
	$(MAKE) corners CORNER=tt_27C

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: netlist layout lvs_netlist
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: setup pytest signoff pending

clean:
	rm -rf build

# the model's block decks, its bench against the transistors and its plots at one corner
MODEL_FCODES ?= 0 31 63
MODEL_QCODES ?= 0 7
model: setup netlist layout lvs_netlist
	@mkdir -p build/model
	MODEL_FCODES="$(MODEL_FCODES)" MODEL_QCODES="$(MODEL_QCODES)" \
	  signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 2 --out build/model/$(CORNER) \
	  | tee build/model/$(CORNER).log
	@grep -q "f0_err_pct" build/model/$(CORNER).log
	$(PYTHON) -m model.plots build/model/$(CORNER)/spec/model/$(CORNER) build/model

# the noise stretch on the model at ff_70C: each OTA's share, and the OTAs at fcode 24 with larger all-pass capacitors
stretch:
	$(MAKE) model CORNER=ff_70C MODEL_FCODES=24 MODEL_QCODES=
	$(PYTHON) -m model.stretch build/model/ff_70C/spec/model/ff_70C/parameters_f$(NOMINAL_FCODE)_q$(NOMINAL_QCODE).json \
	  build/model/ff_70C/spec/model/ff_70C/parameters_f24_q$(NOMINAL_QCODE).json | tee build/model/stretch_ff_70C.log

# Q over 200 model samples drawn from the block decks' mismatch, against the transistors' impulse samples (outside CI)
# Each corner's runs are kept under build/mc200; delete a folder there to run it again.
MC_CORNERS := ss_0C ff_70C
MC_SAMPLES := 40
mc200: setup netlist layout lvs_netlist $(MC_CORNERS:%=build/mc200/model.%/done) $(MC_CORNERS:%=build/mc200/impulse.%/done)
	$(PYTHON) -m model.mc200 build/mc200 $(MC_CORNERS) | tee build/mc200/summary.log

# signoff sim exits 1 on a missed row, so the log is kept and the result files are checked instead
build/mc200/model.%/done:
	@mkdir -p build/mc200
	@echo "== model block decks over $(MC_SAMPLES) mismatch samples at $*"
	-MODEL_QCODES=7 signoff sim $(CONFIG) model --corner $* --samples $(MC_SAMPLES) -j 2 \
	  --out build/mc200/model.$* > build/mc200/model.$*.log 2>&1
	@tail -n 3 build/mc200/model.$*.log
	@ls build/mc200/model.$*/spec/model/$*_sample_*/parameters_f*_q7.json > /dev/null
	@touch $@

build/mc200/impulse.%/done:
	@mkdir -p build/mc200
	@echo "== transistors' impulse over $(MC_SAMPLES) mismatch samples at $*"
	-signoff sim $(CONFIG) impulse --corner $* --samples $(MC_SAMPLES) -j 2 \
	  --out build/mc200/impulse.$* > build/mc200/impulse.$*.log 2>&1
	@tail -n 4 build/mc200/impulse.$*.log
	@test -s build/mc200/impulse.$*/spec/values.csv
	@touch $@

# datasheet curves at tt_27C, no mismatch, into doc/curve_*.png
# signoff sim runs only benches that a configuration declares, and every configuration in signoff/
# is signed off by CI, so the curve decks are declared in benches/curves/curves.toml, which takes
# the channel's cells, extracted core and [spice] options from signoff/ostap.toml by include.
# The nominal codes are read from the ac bench, so that the curves follow it.
CURVES := fcode qcode noise thd startup impulse
CURVE_CORNER := tt_27C
NOMINAL_FCODE = $(shell sed -n 's/^\.param fcode=\([0-9]*\) .*/\1/p' benches/ac.sp)
NOMINAL_QCODE = $(shell sed -n 's/^\.param fcode=[0-9]* qcode=\([0-9]*\) .*/\1/p' benches/ac.sp)

.PHONY: curves
curves: setup netlist layout lvs_netlist
	@test -n "$(NOMINAL_FCODE)" -a -n "$(NOMINAL_QCODE)" || { echo "no nominal codes in benches/ac.sp"; exit 1; }
	@mkdir -p build/curves
	@set -e; for curve in $(CURVES); do \
	  codes="--at fcode=$(NOMINAL_FCODE)"; \
	  case $$curve in impulse|qcode) ;; *) codes="$$codes --at qcode=$(NOMINAL_QCODE)";; esac; \
	  echo "== curve_$$curve at $(CURVE_CORNER)"; \
	  log=build/curves/$$curve.log; \
	  if ! signoff sim benches/curves/curves.toml curve_$$curve --corner $(CURVE_CORNER) --samples 0 -j 1 \
	      $$codes --out build/curves/$$curve > $$log 2>&1 || grep -q "ngspice:\|not measured" $$log; then \
	    cat $$log; exit 1; \
	  fi; \
	done
	$(PYTHON) -m ostap.curves build/curves doc --corner $(CURVE_CORNER)
