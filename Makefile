# ==============================================================================
# Makefile  Dapra build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tables path monitor test pytest signoff pending clean

# ---- whole converter at tt over the path inputs ------------------------------
all: rtl
	@status=0; $(SIGNOFF) sim signoff/dapra.toml path --corner tt || status=$$?; \
	  cat build/signoff/dapra.sim.path/spec/path/tt/post.log; exit $$status

include rtl/rtl.mk

# ---- sizing tables -------------------------------------------------------------
tables:
	$(PYTHON) design/gmid.py

monitor: rtl
	@status=0; $(SIGNOFF) sim signoff/dapra.toml monitor --corner tt || status=$$?; \
	  cat build/signoff/dapra.sim.monitor/spec/monitor/tt/post.log; exit $$status

# ---- tests and sign-off ----------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do \
	  echo "==== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "==== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
