SHELL := /bin/bash
export TMPDIR := /tmp

CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all demo test check signoff clean

all: logic-build

include scripts/logic.mk
include scripts/layout.mk
include scripts/model.mk
include scripts/flow.mk
include scripts/doc.mk

# The loop bench at the typical corner: the macro forced one code below lock
# and released until lock, beside it the macro forced at the locked code for
# one window, and the whole macro with the wanted and the image tone.
demo: all
	signoff sim signoff/nelif.toml loop --corner tt

test: all
	tclsh tests/meas/all.tcl
	tclsh tests/bench/all.tcl
	$(MAKE) logic-test
	$(MAKE) model-test
	$(MAKE) doc-test
	$(MAKE) plots-test

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	  cat signoff/pending; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
