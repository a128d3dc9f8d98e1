# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2.
#   make channel   the main job: the whole channel at typical, its held samples and SFDR
#   make test      the pytest cases, then signoff run on every configuration in signoff/
# Both first run `make setup`, which installs what the project uses (apt and pip packages),
# so that either works on a fresh machine.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup channel test pytest signoff pending layout crossings

setup:
	bash .ci/setup

channel: setup
	signoff sim signoff/abish.toml sine --corner tt
	@echo "== the 64 held samples of that run (abish.fft, from its post log)"
	@grep -h 'held samples' build/signoff/abish.sim.sine/spec/sine/tt/post.log

# the drawn core from its script (klayout.db and the kit's PCells); no machine set-up, relative paths
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/core.py build/layout/abish_core.gds

# outside CI: each block's shortest bench at the crossings of the specification's ranges
# (benches/crossings.toml), about 60 runs on two threads; writes docs/crossings.md
crossings:
	$(PYTHON) benches/crossings.py --jobs 2

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, whatever an earlier one said; the target fails at the end if any failed
signoff:
	@failed=""; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || failed="$$failed $$c"; done; \
	  if [ -n "$$failed" ]; then echo "== signoff failed:$$failed"; exit 1; fi

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"; cat signoff/pending

# pytest, signoff and the pending list all run; the target fails at the end if either failed
test: setup
	@status=0; $(MAKE) --no-print-directory pytest || status=1; \
	  $(MAKE) --no-print-directory signoff || status=1; \
	  $(MAKE) --no-print-directory pending; exit $$status
