# Ancad: build the controller and the core, convert at tt, and run the checks.

PYTHON ?= python3
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

.PHONY: all netlists check-netlists layout test signoff crossings flow datasheet plots clean

# the four channels converted in turn at tt, with the core extracted from its layout
CORE_GDS := build/layout/ancad_core.gds
MAKE_RUN := build/make/conv

# signoff sim also exits non-zero for a row that is missed but open in signoff/pending, so the
# summary judges the run: it fails on a missing figure or on a missed row that is not open.
all: rtl $(CORE_GDS)
	@mkdir -p $(dir $(MAKE_RUN))
	@echo "signoff sim signoff/ancad.toml conv --corner tt, log in $(MAKE_RUN).log"
	@signoff sim signoff/ancad.toml conv --corner tt -j 1 --out $(MAKE_RUN) > $(MAKE_RUN).log 2>&1; \
	$(PYTHON) -m ancad.summary $(MAKE_RUN) tt || { tail -n 40 $(MAKE_RUN).log; exit 1; }

include rtl/rtl.mk

$(CORE_GDS): layout/core.py
	$(MAKE) layout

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
