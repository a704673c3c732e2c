# ------------------------------------------------------------------------------
# Makefile    Kazbandi simulation, test and sign-off targets
# ------------------------------------------------------------------------------

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
CONFIG    := signoff/kazbandi.toml
CROSSINGS := benches/crossings/crossings.toml
BLOCKS    := benches/blocks/blocks.toml

SIGN_OFF_CORNERS := tt ss_cold ss_hot ff_cold ss_hot_rc_low
CROSSING_CORNERS := ff_rc_high ff_hot_low_vdd ss_rc_low tt_cold tt_hot
CROSSING_BENCHES := sp noise compression stability function startup
SLEEP_CROSSING   := ff_hot_high_vdd
HEADROOM_CORNERS := $(SIGN_OFF_CORNERS) $(CROSSING_CORNERS) sf_cold_low_vdd fs_cold_low_vdd

.PHONY: all sim test signoff blocks headroom cmkick crossings gate-split model-sweep plots model-plot wake-plot layout layout-png clean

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

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/kazbandi_core.toml

# ------------------------------------------------------------------------------
# Longer runs outside CI
# ------------------------------------------------------------------------------

blocks: | build
	@for corner in $(SIGN_OFF_CORNERS); do \
	  for bench in buffer bias pair_cin passives; do \
	    $(SIGNOFF) sim $(BLOCKS) $$bench --corner $$corner --out build/blocks/$$bench-$$corner \
	      | grep "^$$bench $$corner" || exit 1; \
	  done; \
	done

# Capacitance-only extraction leaves the operating point as it is, and the
# device probes need the schematic's names, so headroom runs on the schematic.
headroom: | build
	@for corner in $(HEADROOM_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSINGS) headroom --corner $$corner --schematic --out build/headroom/$$corner \
	    | grep "^headroom $$corner" | tr ',' '\n' || exit 1; \
	done

cmkick: | build
	@for corner in ff_cold tt; do \
	  $(SIGNOFF) sim $(CROSSINGS) cmkick --corner $$corner --out build/cmkick/$$corner \
	    | grep "^cmkick $$corner" || exit 1; \
	done

crossings: layout | build
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	      > build/crossings-$$bench-$$corner.log 2>&1 || { cat build/crossings-$$bench-$$corner.log; exit 1; }; \
	  done; \
	done
	@$(TCLSH) scripts/tabulate.tcl s21_db,s21_below_peak_db,s11_db,nf_db,k_min,mu_min,gain_change_db,function_db,startup_us \
	    $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b)-$(c)/spec/values.csv))
	@$(SIGNOFF) sim $(CROSSINGS) sleep --corner $(SLEEP_CROSSING) --out build/crossings/sleep-$(SLEEP_CROSSING) \
	    > build/crossings-sleep.log 2>&1 || { cat build/crossings-sleep.log; exit 1; }
	@$(TCLSH) scripts/tabulate.tcl sleep_ua,sleep_iref_ua build/crossings/sleep-$(SLEEP_CROSSING)/spec/values.csv

# Every binding row with iref 10% below and above its 50 uA, at the worst
# noise corner and at tt. Power has a limit at tt alone, so it runs there.
REFERENCE_CURRENTS := 45e-6 55e-6
REFERENCE_CORNERS  := ss_hot_rc_low tt
REFERENCE_BENCHES  := sp noise stability compression function startup power
REFERENCE_DIR      ?= build/reference

.PHONY: reference
reference: layout | build
	@mkdir -p $(REFERENCE_DIR); values=; \
	for iref in $(REFERENCE_CURRENTS); do \
	  for corner in $(REFERENCE_CORNERS); do \
	    for bench in $(REFERENCE_BENCHES); do \
	      if [ $$bench = power ] && [ $$corner != tt ]; then continue; fi; \
	      codes=; case $$bench in sp|noise|stability|function) codes="--at code=0,1,2,3";; esac; \
	      run=$(REFERENCE_DIR)/$$bench-$$corner-$$iref; \
	      $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner $$codes --at iref_a=$$iref --samples 0 -j 2 --out $$run \
	        > $$run.log 2>&1 || { cat $$run.log; exit 1; }; \
	      values="$$values $$run/spec/values.csv"; \
	    done; \
	  done; \
	done; \
	$(TCLSH) scripts/tabulate.tcl s21_db,s21_below_peak_db,s11_db,nf_db,k_min,mu_min,gain_change_db,function_db,startup_us,power_mw $$values

# The same gate resistance at the gates of M1 and M2 (a patched copy) and
# scaled at the core's input port (the design), on the schematic at the
# worst noise corner.
GATE_SPLIT_VALUES := estimate 31

gate-split: | build
	@for value in $(GATE_SPLIT_VALUES); do \
	  for place in port gates; do \
	    copy=build/gate-split/$$place-$$value; rm -rf $$copy; mkdir -p $$copy; \
	    tar cf - spice benches scripts signoff tests | tar xf - -C $$copy; \
	    if [ $$place = gates ]; then patch -s -d $$copy -p1 < tests/cases/gate_resistance_at_gates.patch || exit 1; fi; \
	    if [ $$value != estimate ]; then sed -i "s/^.param rg_device = .*/.param rg_device = $$value/" $$copy/spice/gate_estimate.spice; fi; \
	    for bench in sp noise; do \
	      (cd $$copy && $(SIGNOFF) sim signoff/kazbandi.toml $$bench --corner ss_hot_rc_low --schematic --out run-$$bench) \
	        | grep "^$$bench ss_hot_rc_low code=0:" | sed "s/^/rg=$$value at the $$place: /" || exit 1; \
	    done; \
	  done; \
	done

# ------------------------------------------------------------------------------
# Absolute maximum input
# ------------------------------------------------------------------------------

# The blocker bench at code 0 over rising input levels at tt and at ff_cold,
# the corner of least margin at -10 dBm, on the core drawn in
# build/layout (BLOCKER_FLAGS=--schematic runs the schematic). The absolute
# maximum input is the highest level up to which every margin is at least 0 V.
BLOCKER_LEVELS  := -10,-9.5,-9,-8.5,-8,-7,-6,-4,-2
BLOCKER_CORNERS := tt ff_cold
BLOCKER_FLAGS   ?=

.PHONY: blocker-sweep
blocker-sweep: | build
	@for corner in $(BLOCKER_CORNERS); do \
	  log=build/blocker-sweep-$$corner.log; \
	  $(SIGNOFF) sim $(CONFIG) blocker --corner $$corner --at code=0 --at pin=$(BLOCKER_LEVELS) $(BLOCKER_FLAGS) \
	    -j 2 --out build/blocker-sweep/$$corner > $$log 2>&1; \
	  grep "^blocker $$corner code=0.0 pin=" $$log | awk -v corner=$$corner -v levels=$$(echo $(BLOCKER_LEVELS) | tr , ' ' | wc -w) ' \
	    match($$0, / pin=[-0-9.]+:/) { pin = substr($$0, RSTART + 5, RLENGTH - 6) } \
	    match($$0, /margin_v=[-0-9.e+]+/) { margin = substr($$0, RSTART + 9, RLENGTH - 9); count++; \
	      printf "blocker-sweep %s pin=%g dBm: margin_v=%s\n", corner, pin, margin; \
	      if (margin + 0 < 0) failed = 1; else if (!failed) highest = pin } \
	    END { if (count != levels) { print "blocker-sweep " corner ": " count " of " levels " levels gave a margin"; exit 1 } \
	      if (highest == "") print "absolute maximum input at " corner ": below the lowest level"; \
	      else print "absolute maximum input at " corner ": " highest " dBm" }' || { cat $$log; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Large-signal records
# ------------------------------------------------------------------------------

# IIP3 and input P1dB at 2.45 GHz (code 1) at the sign-off corners, on the
# core drawn in build/layout, with gain and supply current over the p1db
# bench's levels at tt. The iip3 bench takes about 9 minutes a corner and
# the p1db bench 10 to 13, 50 to 70 minutes in all on two cores. The table
# is printed even when a corner gave no figure, and the target then fails.
LARGE_CORNERS := $(SIGN_OFF_CORNERS)
LARGE_DIR     ?= build/large/records

.PHONY: large-signal
large-signal: | build
	@mkdir -p $(dir $(LARGE_DIR))
	@$(SIGNOFF) sim $(CROSSINGS) iip3 p1db --corner $$(echo $(LARGE_CORNERS) | tr ' ' ,) -j 2 --out $(LARGE_DIR) \
	  > $(LARGE_DIR).log 2>&1; simulated=$$?; \
	$(TCLSH) scripts/large_signal.tcl $(LARGE_DIR) $(LARGE_CORNERS) > $(LARGE_DIR).txt; tabulated=$$?; \
	cat $(LARGE_DIR).txt; \
	if [ $$simulated -ne 0 ]; then echo "signoff sim failed, see $(LARGE_DIR).log"; fi; \
	[ $$simulated -eq 0 ] && [ $$tabulated -eq 0 ]

plots: sim
	$(TCLSH) doc/plots/plot.tcl sim build/sim doc

model-plot:
	$(TCLSH) doc/plots/plot.tcl model build/model doc

# The wake bench at tt, code 0, on the drawn core
wake-plot: layout | build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --at code=0 --out build/wake-plot > build/wake-plot.log 2>&1 || (cat build/wake-plot.log; exit 1)
	$(TCLSH) doc/plots/plot.tcl wake build/wake-plot doc

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

# Each run fits the model at its corner and sweeps every code from 2.2 to
# 2.7 GHz; at tt every code's run also keeps the whole circuit beside it.
# The bias block's wake bench then runs at the same corners, through the
# block configuration with the crossings' corners added, and corners.tcl
# writes model/corners/CORNER.svh from both. A corner whose wake bench
# gives no t_wake_us gets a NaN T_WAKE in its file, and the target fails.
MODEL_CORNERS := $(HEADROOM_CORNERS)

model-sweep: layout | build
	@rm -rf build/model && mkdir -p build/model/wake
	@for corner in $(MODEL_CORNERS); do \
	  codes=0; if [ $$corner = tt ]; then codes=0,1,2,3; fi; \
	  $(SIGNOFF) sim $(CROSSINGS) model --corner $$corner --at code=$$codes -j 2 --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1 || { cat build/model/$$corner.log; exit 1; }; \
	  grep "^model $$corner" build/model/$$corner.log; \
	done
	@$(TCLSH) model/records.tcl build/model $(MODEL_CORNERS) | tee build/model/records.txt
	@$(TCLSH) model/corners.tcl config $(CROSSINGS) $(BLOCKS) build/model/wake.toml
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim build/model/wake.toml wake_bias --corner $$corner -j 1 --out build/model/wake/$$corner \
	    > build/model/wake/$$corner.log 2>&1; \
	  grep "^wake_bias $$corner" build/model/wake/$$corner.log || tail -1 build/model/wake/$$corner.log; \
	done
	@$(TCLSH) model/corners.tcl write build/model model/corners $(MODEL_CORNERS)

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
