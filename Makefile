# blue_ladder make targets

CONFIG  := signoff/blue_ladder.toml
CORNER  ?= tt_1v80_27C
MOD     ?= 1010
BIAS    ?= 1010
VIEW    ?= schematic
SAMPLES ?= 30
CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_85C
CELLS   := mcml_buf mcml_gate cml2cmos drive_inv out_core drv_ref bias_dac anode_decap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON  ?= python3

# binary code words to decimal deck parameters
bin2dec = $(shell $(PYTHON) -c "print(int('$(1)', 2))")
AT := --at bias_code=$(call bin2dec,$(BIAS)) --at mod_code=$(call bin2dec,$(MOD))

NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist stimulus sim corners mc levels test signoff check layout model datasheet clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

stimulus:
	$(PYTHON) -m blue_ladder.stimulus

sim: netlist
ifneq ($(VIEW),schematic)
	@echo "make sim: VIEW=$(VIEW) needs the drawn core, which is not built yet" >&2; exit 1
endif
	signoff sim $(CONFIG) prbs --corner $(CORNER) $(AT)

corners: netlist
	@status=0; for corner in $(CORNERS); do \
	  echo "== $$corner"; \
	  signoff sim $(CONFIG) prbs --corner $$corner $(AT) || status=1; \
	done; exit $$status

levels: netlist
	signoff sim $(CONFIG) levels --corner $(CORNER) $(AT)

mc: netlist
	signoff sim $(CONFIG) levels --corner tt_1v80_27C --samples $(SAMPLES)
	$(PYTHON) -m blue_ladder.mismatch build/signoff/blue_ladder.sim.levels/spec/levels

test:
	$(PYTHON) -m pytest -v tests

signoff: netlist
	signoff run $(CONFIG)

check: netlist test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
