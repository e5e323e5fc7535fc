# Ancad: build the controller for ngspice, convert at tt, and run the checks.

PYTHON ?= python3
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

.PHONY: all netlists check-netlists layout test signoff crossings flow datasheet plots clean

all: rtl
	signoff sim signoff/ancad.toml conv --corner tt

include rtl/rtl.mk

netlists:
	$(PYTHON) cells/netlists.py
	$(PYTHON) tb/ctrl_inc.py
	$(PYTHON) tb/stg_deck.py
	$(PYTHON) tb/gboost_deck.py

# generated netlists must match their generators
check-netlists:
	$(PYTHON) cells/netlists.py
	$(PYTHON) tb/ctrl_inc.py
	$(PYTHON) tb/stg_deck.py
	$(PYTHON) tb/gboost_deck.py
	git diff --exit-code -- cells tb

# the drawn core, for its sign-off and the macro's benches. The kit's cell library writes its
# preprocessed modules under fixed names in the temporary directory and deletes them after loading,
# so each build gets its own directory: two builds at once (CI runs the configurations together)
# otherwise race for /tmp/bondpad_code_pre.py.
layout:
	tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py; \
	status=$$?; rm -rf "$$tmp"; exit $$status

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/ancad.toml -j $(JOBS)

# once, outside CI: block benches at the crossings of the ranges, into doc/crossings.md
crossings: rtl
	$(PYTHON) tb/crossings.py

# the controller through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/flow.py

# the rows table of doc/datasheet.md and the README, and the datasheet's plots, from a sign-off run
datasheet:
	$(PYTHON) -m ancad.datasheet build/signoff

plots:
	$(PYTHON) -m ancad.plots build/signoff/ancad

clean:
	rm -rf build
