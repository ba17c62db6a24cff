# ==============================================================================
# Makefile  Dapra build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tables gds layout_png curves path monitor edges crossings repro test pytest signoff pending clean

# ---- whole converter at tt over the path inputs ------------------------------
all: rtl gds
	@status=0; $(SIGNOFF) sim signoff/dapra.toml path --corner tt || status=$$?; \
	  cat build/signoff/dapra.sim.path/spec/path/tt/post.log; exit $$status

include rtl/rtl.mk
include flow/flow.mk

# ---- sizing tables -------------------------------------------------------------
tables:
	$(PYTHON) design/gmid.py

# ---- drawn gain stage -------------------------------------------------------------
gds:
	$(PYTHON) layout/gain_stage.py build/gds/gain_stage.gds

layout_png: gds
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/gain_stage.gds doc/gain_stage_layout.png 900

# ---- datasheet curves from the last sign-off run ------------------------------
MODEL_RUNS ?= build/signoff/dapra/spec/model
PATH_RUNS  ?= build/signoff/dapra/spec/path

curves:
	$(PYTHON) -m dapra.curves $(MODEL_RUNS) $(PATH_RUNS)

monitor: rtl
	@status=0; $(SIGNOFF) sim signoff/dapra.toml monitor --corner tt || status=$$?; \
	  cat build/signoff/dapra.sim.monitor/spec/monitor/tt_group_*/post.log; exit $$status

edges: rtl
	@status=0; $(SIGNOFF) sim signoff/dapra.toml edges --corner tt || status=$$?; \
	  cat build/signoff/dapra.sim.edges/spec/edges/tt/post.log; exit $$status

# ---- whole-converter words under a second solver setting, outside CI ----------
# The first setting is a sign-off run's (REPRO_RUN, by default the last `make
# signoff`). The second reruns path_cosim at every corner and path at tt in a
# copy of the tree whose SAR decision guards are twice as dense (0.25 ns), and
# dapra.repro records whether every word is the same, and whether path and
# path_cosim agree at tt, in build/repro/repro.md. Seven runs; about an hour
# on six cores.
REPRO_RUN  ?= build/signoff/dapra/spec
REPRO_TREE := build/repro/tree
REPRO_SIM  := $(REPRO_TREE)/build/signoff

repro: rtl gds
	@grep -q '^name *= *"path_cosim"' signoff/dapra.toml || \
	  { echo "repro: path_cosim is not yet a bench of signoff/dapra.toml (doc/failures.md, entry 37)"; exit 1; }
	@test -d $(REPRO_RUN)/path_cosim && test -d $(REPRO_RUN)/path || \
	  { echo "repro: $(REPRO_RUN) holds no path and path_cosim runs; run make signoff or set REPRO_RUN"; exit 1; }
	rm -rf $(REPRO_TREE) && mkdir -p $(REPRO_TREE)/build
	git ls-files -z | rsync -a --from0 --files-from=- . $(REPRO_TREE)
	cp -r build/cosim build/gds build/dapra_ctrl.spice $(REPRO_TREE)/build/
	$(PYTHON) benches/sar_guards.py 0.25 $(REPRO_TREE)/benches/sar_guards.inc
	# twice the guards take longer: every bench of the copy may take 120 minutes
	sed -i 's/^minutes *= *[0-9]*$$/minutes = 120/' $(REPRO_TREE)/signoff/dapra.toml
	@cd $(REPRO_TREE) && { \
	  $(SIGNOFF) sim -j 5 signoff/dapra.toml path_cosim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot > ../cosim.log 2>&1 & \
	  $(SIGNOFF) sim signoff/dapra.toml path --corner tt > ../path.log 2>&1 & \
	  wait; }
	$(PYTHON) -m dapra.repro $(REPRO_RUN)/path $(REPRO_RUN)/path_cosim \
	  $(REPRO_SIM)/dapra.sim.path/spec/path $(REPRO_SIM)/dapra.sim.path_cosim/spec/path_cosim build/repro/repro.md

# ---- block benches at the supply and temperature crossings, outside CI ----------
CROSSINGS       := ff_hot_lowv ss_cold_highv ss_cold_rclow ff_hot_rchigh
CROSSING_BENCHES := ota startup loop track gainstage clkgen thresholds flashcomp sarcomp

crossings: rtl
	@failed=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  echo "==== $$bench at $$corner"; \
	  $(SIGNOFF) sim design/crossings.toml $$bench --corner $$corner --samples 0 || failed=$$((failed + 1)); \
	done; done; echo "$$failed runs missed a row or failed"; test $$failed -eq 0

# ---- tests and sign-off ----------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side on cores of their own: seven for
# signoff/dapra.toml, whose three whole-converter runs (path at tt, 36 CPU
# minutes, and the two monitor groups) start first and each take a core, and
# one for the drawn cell's DRC, LVS and ten runs of about 1.5 minutes each
# (doc/failures.md, entry 36).
SIGNOFF_CORES_dapra     := 7
SIGNOFF_CORES_gainstage := 1

signoff: rtl gds
	@status=0; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); log=build/$$name.signoff.log; \
	  case $$name in dapra) cores=$(SIGNOFF_CORES_dapra);; *) cores=$(SIGNOFF_CORES_gainstage);; esac; \
	  $(SIGNOFF) run -j $$cores $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== $(SIGNOFF) run $$config"; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

pending:
	@echo "==== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
