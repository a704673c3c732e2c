# ------------------------------------------------------------------------------
# Makefile.inc    Measurement self-test target
# ------------------------------------------------------------------------------

MEASUREMENT_TESTS := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
TCLSH             ?= tclsh

.PHONY: test
test:
	@$(TCLSH) $(MEASUREMENT_TESTS)/all.tcl
