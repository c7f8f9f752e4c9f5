# blue_ladder make targets

CONFIG  := signoff/blue_ladder.toml
CORNER  ?= tt_1v80_27C
MOD     ?= 1010
BIAS    ?= 1010
VIEW    ?= rcx
SAMPLES ?= 30
RUN     ?= new
SIMS    ?= new
JOBS    ?= $(shell nproc)
CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_85C
CELLS   := mcml_buf mcml_gate cml2cmos drive_inv out_core core_decap drv_ref bias_dac anode_decap tx_hold casc_ref
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/out_core.gds
PYTHON  ?= python3

# VIEW=rcx simulates the extracted core, VIEW=schematic its schematic
ifeq ($(VIEW),rcx)
  VIEWFLAG :=
else ifeq ($(VIEW),schematic)
  VIEWFLAG := --schematic
else
  $(error VIEW is rcx or schematic, not $(VIEW))
endif

# binary code words to decimal deck parameters
bin2dec = $(shell $(PYTHON) -c "print(int('$(1)', 2))")
AT := --at bias_code=$(call bin2dec,$(BIAS)) --at mod_code=$(call bin2dec,$(MOD))

NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist draw picture stimulus sim corners crossings mc levels test signoff check layout model datasheet clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# draw the output core from its script; every target that simulates depends on it
draw: $(LAYOUT)

$(LAYOUT): layout/out_core.tcl build/netlist/out_core.spice
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/out_core.tcl \
	  </dev/null >draw.log 2>&1 || { tail -n 30 draw.log >&2; exit 1; }
	@grep -h '^out_core:' build/layout/draw.log || true
	@test -s $@ || { echo "magic wrote no layout for out_core" >&2; exit 1; }

# picture of the drawn core for the documents (generated; doc/out_core_layout.png)
picture: draw
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/out_core_layout.png -rd width=900 -r layout/picture.py

stimulus:
	$(PYTHON) -m blue_ladder.stimulus

sim: netlist draw
	signoff sim $(CONFIG) prbs --corner $(CORNER) $(AT) $(VIEWFLAG)

corners: netlist draw
	@status=0; for corner in $(CORNERS); do \
	  echo "== $$corner"; \
	  signoff sim $(CONFIG) prbs --corner $$corner $(AT) $(VIEWFLAG) || status=1; \
	done; exit $$status

# crossings of the specified ranges, each block's shortest bench once at each, outside CI
CROSSINGS := ss_1v62_85C_rclow ff_1v62_85C_rchigh ff_1v98_0C_rchigh
CROSSING_BENCHES := prbs levels slice_edges front_end out_load replica_loop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),crossings/blue_ladder_crossings.toml:$(bench):$(corner))) \
  $(foreach corner,$(CROSSINGS),crossings/out_core_crossings.toml:core_load:$(corner))
CROSSING_JOBS := 3

# Each run keeps to one ngspice process (-j 1), so that CROSSING_JOBS bounds the simulations
# in flight. A run's exit status is recorded rather than obeyed, since a missed row is a result.
crossings: netlist draw
	@rm -rf build/crossings && mkdir -p build/crossings/logs
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P $(CROSSING_JOBS) -n 1 sh -c '\
	  config=$${1%%:*}; rest=$${1#*:}; bench=$${rest%%:*}; corner=$${rest#*:}; name=$${bench}_$$corner; \
	  samples=; test $$bench = levels && samples="--samples 0"; \
	  set -- signoff sim $$config $$bench --corner $$corner $$samples -j 1 --out build/crossings/$$name; \
	  echo "$$*" >build/crossings/logs/$$name.cmd; \
	  echo "crossings: $$name started" >&2; start=$$(date +%s); \
	  "$$@" >build/crossings/logs/$$name.log 2>&1; status=$$?; \
	  echo "$$status $$start $$(date +%s)" >build/crossings/logs/$$name.status; \
	  echo "crossings: $$name exit $$status after $$(( $$(date +%s) - start )) s" >&2' crossing
	$(PYTHON) -m blue_ladder.crossings build/crossings doc/crossings.md $(CROSSING_RUNS)

levels: netlist draw
	signoff sim $(CONFIG) levels --corner $(CORNER) $(AT) $(VIEWFLAG)

mc: netlist draw
	signoff sim $(CONFIG) levels --corner tt_1v80_27C --samples $(SAMPLES) $(VIEWFLAG)
	$(PYTHON) -m blue_ladder.mismatch build/signoff/blue_ladder.sim.levels/spec/levels

test:
	$(PYTHON) -m pytest -v tests

signoff: netlist draw
	signoff run $(CONFIG)

check: netlist draw test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== out_core netlist that the driver's benches simulated"
	@grep -q 'extracted by Magic' build/signoff/blue_ladder/netlists/out_core.spice || \
	  { echo "the driver's benches did not simulate the extracted out_core" >&2; exit 1; }
	@echo "extracted: $$(grep -c '^X' build/signoff/blue_ladder/netlists/out_core.spice) devices, $$(grep -c '^C' build/signoff/blue_ladder/netlists/out_core.spice) capacitors"

# draw, sign off the drawn core on its own, then rerun the driver on its extraction
layout: netlist draw
	signoff run signoff/out_core.toml
	$(MAKE) sim VIEW=rcx

# fit the model at a corner through the model bench, then print its PRBS15 eyes from the fit
model: netlist draw
	signoff sim $(CONFIG) model --corner $(CORNER) $(VIEWFLAG) --out build/model/$(CORNER)
	@mkdir -p build/model
	cp build/model/$(CORNER)/spec/model/$(CORNER)/model_fit.json build/model/model_fit_$(CORNER).json
	$(PYTHON) -m blue_ladder.model build/model/model_fit_$(CORNER).json

# datasheet and its plots (generated); RUN=reuse reads build/signoff as it stands and
# SIMS=reuse the runs in build/datasheet
datasheet: netlist draw picture
	$(PYTHON) -m blue_ladder.datasheet --run $(RUN) --sims $(SIMS) --jobs $(JOBS)

clean:
	rm -rf build
