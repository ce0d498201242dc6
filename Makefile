# knitphase: `make` characterises and signs off every block on its full benches;
# `make test` is the CI check (short benches at tt/ss/ff + MC, sign-off, planted faults, unmet list).
# One step of one block: make BLOCK=tap sim|drc|lvs|pex|postsim|lef|faults; the whole filter's sample
# model on the committed taps: make BLOCK=filter model
# BLOCKS is the one list of the project's blocks (knitphase.flow reads it when given no --block); each is a
# folder blocks/<block>/ with a block.py (see README.md). BLOCK defaults to the first of them.
SHELL  := /bin/bash
VENV   := .venv
PY     := $(VENV)/bin/python
BLOCKS := tap ota
BLOCK  ?= $(firstword $(BLOCKS))
FORM   ?= full
export PDK_ROOT ?= /opt/pdk
export KIT ?= ihp-sg13g2
export PDK := $(KIT)

.PHONY: all test setup sim drc lvs pex postsim lef faults model unmet clean
all: setup
	$(PY) -m knitphase.flow all --form full $(addprefix --block ,$(BLOCKS))

test: setup
	$(PY) -m knitphase.flow all --form short $(addprefix --block ,$(BLOCKS))

setup: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	test -x $(PY) || python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim drc lvs pex postsim lef faults model: setup
	$(PY) -m knitphase.flow $@ --block $(BLOCK) --form $(FORM)

unmet: setup
	$(PY) -m knitphase.specs unmet

clean:
	rm -rf build
