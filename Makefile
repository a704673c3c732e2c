# ------------------------------------------------------------------------------
# Makefile    Kazbandi simulation, test and sign-off targets
# ------------------------------------------------------------------------------

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
CONFIG    := signoff/kazbandi.toml
CROSSINGS := benches/crossings/crossings.toml
BLOCKS    := benches/blocks/blocks.toml

SIGN_OFF_CORNERS := tt ss_cold ss_hot ff_cold
CROSSING_CORNERS := ff_rc_high ff_hot_low_vdd ss_rc_low tt_cold tt_hot

.PHONY: all sim test signoff blocks headroom cmkick crossings plots layout layout-png clean

all: test sim

include tests/Makefile.inc

# ------------------------------------------------------------------------------
# Main job at the typical corner
# ------------------------------------------------------------------------------

sim: | build
	$(SIGNOFF) sim $(CONFIG) sp --corner tt --out build/sim/sp > build/sim-sp.log 2>&1 || (cat build/sim-sp.log; exit 1)
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/sim/noise > build/sim-noise.log 2>&1 || (cat build/sim-noise.log; exit 1)
	@$(TCLSH) scripts/tabulate.tcl s21_db,s21_below_peak_db,s11_db,nf_db \
	    build/sim/sp/spec/values.csv build/sim/noise/spec/values.csv

# ------------------------------------------------------------------------------
# Sign-off, as CI runs it
# ------------------------------------------------------------------------------

signoff:
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Longer runs outside CI
# ------------------------------------------------------------------------------

blocks: | build
	@for corner in $(SIGN_OFF_CORNERS); do \
	  for bench in buffer bias; do \
	    $(SIGNOFF) sim $(BLOCKS) $$bench --corner $$corner --out build/blocks/$$bench-$$corner \
	      | grep "^$$bench $$corner" || exit 1; \
	  done; \
	done
	@$(SIGNOFF) sim $(BLOCKS) pair_cin --corner tt --out build/blocks/pair_cin | grep "^pair_cin tt"
	@$(SIGNOFF) sim $(BLOCKS) passives --corner tt --out build/blocks/passives | grep "^passives tt" | tr "," "\n"

headroom: | build
	@for corner in ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CROSSINGS) headroom --corner $$corner --schematic --out build/headroom/$$corner \
	    | grep "^headroom $$corner" | tr ',' '\n' || exit 1; \
	done

cmkick: | build
	@for corner in ff_cold tt; do \
	  $(SIGNOFF) sim $(CROSSINGS) cmkick --corner $$corner --out build/cmkick/$$corner \
	    | grep "^cmkick $$corner" || exit 1; \
	done

crossings: | build
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in sp noise compression; do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	      > build/crossings-$$bench-$$corner.log 2>&1 || { cat build/crossings-$$bench-$$corner.log; exit 1; }; \
	  done; \
	done
	@$(TCLSH) scripts/tabulate.tcl s21_db,s21_below_peak_db,s11_db,nf_db,gain_change_db \
	    $(foreach c,$(CROSSING_CORNERS),$(foreach b,sp noise compression,build/crossings/$(b)-$(c)/spec/values.csv))

plots: sim
	$(TCLSH) doc/plots/plot.tcl build/sim doc

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kazbandi_core.tcl </dev/null > draw.log 2>&1
	@test -s build/layout/kazbandi_core.mag || (cat build/layout/draw.log; exit 1)

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/kazbandi_core.gds doc/kazbandi_core.png

build:
	@mkdir -p build

clean:
	rm -rf build
