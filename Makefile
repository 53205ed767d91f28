# OSTAP build and verification

CELLS := mi_ota pseudo_res ap_cap bias_bank bias_ref
BENCHES := ac frange ftrim thd noise power startup impulse stab
CONFIG := signoff/ostap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: netlist typ corners test pytest signoff pending clean

# netlist the xschem leaf cells
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

# every bench at one corner
corners: netlist
	@set -e; for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER); \
	done

typ:
	$(MAKE) corners CORNER=tt_27C

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
