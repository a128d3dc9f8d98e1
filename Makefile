# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2.
#   make channel   the main job: the whole channel at typical, its held samples and SFDR
#   make test      the pytest cases, then signoff run on every configuration in signoff/
# Both first run `make setup`, which installs what the project uses (apt and pip packages),
# so that either works on a fresh machine.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the commit a page outside CI was made on, and whether files beyond docs/ differed from it
MADE_ON = $$(git rev-parse --short HEAD)$$(git diff --quiet -- . ':!docs' || echo ' with local changes')

.PHONY: setup channel test pytest signoff pending layout layout-png crossings ripple idle-long idle-doc model-all datasheet wake wake-doc model-doc power power-doc

setup:
	bash .ci/setup

channel: setup layout
	signoff sim signoff/abish.toml sine --corner tt
	@echo "== the 64 held samples of that run (abish.fft, from its post log)"
	@grep -h 'held samples' build/signoff/abish.sim.sine/spec/sine/tt/post.log

# the drawn core from its script (klayout.db and the kit's PCells); no machine set-up, relative paths
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/core.py build/layout/abish_core.gds

# the README's picture of the drawn core (docs/layout.png), rendered by klayout from the GDS
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/abish_core.gds docs/layout.png

# outside CI: each block's shortest bench at the crossings of the specification's ranges
# (benches/crossings.toml), about 60 runs on two threads; writes docs/crossings.md
crossings: layout
	$(PYTHON) benches/crossings.py --jobs 2

# outside CI: the sine record with 10 mV of 1 MHz ripple on VDD (benches/ripple.toml) at ss_cold
# and tt, one thread each; the runs stay under build/ripple/, their figures go in docs/ripple.md
ripple: layout
	@mkdir -p build/ripple; status=0; for c in ss_cold tt; do \
	  signoff sim benches/ripple.toml ripple --corner $$c --out build/ripple/$$c -j 1 \
	    > build/ripple/$$c.log 2>&1 || status=1; done; \
	  { echo "# SFDR with 10 mV of 1 MHz ripple on VDD"; echo; \
	    echo "Made by \`make ripple\` (benches/ripple.toml, benches/ripple.sp; the whole channel with the"; \
	    echo "extracted core). Each run's printed figures, as signoff sim wrote them:"; echo; \
	    for c in ss_cold tt; do echo "- $$c: $$(grep -h '^ripple' build/ripple/$$c.log || echo 'no figures (run failed, see build/ripple/'$$c'.log)')"; done; \
	  } > docs/ripple.md; cat docs/ripple.md; exit $$status

# outside CI: the restart bench with 1 ms stops in track and in hold (ts = 1 ms, largest step 10 ns:
# no edge falls inside a stop) at ff_hot and at fs, 1.32 V, 125 C (benches/crossings.toml's
# fs_hot_hv), one thread each, side by side; the runs stay under build/idle/, their figures and the
# worst devices go in docs/idle.md
IDLE_RUNS := signoff/abish.toml:ff_hot benches/crossings.toml:fs_hot_hv
idle-long: layout
	@mkdir -p build/idle; for r in $(IDLE_RUNS); do cfg=$${r%%:*}; c=$${r##*:}; \
	  (signoff sim $$cfg restart --corner $$c --at ts=1e-3 --at tmx=10e-9 --out build/idle/$$c -j 1 \
	    > build/idle/$$c.log 2>&1; echo $$? > build/idle/$$c.rc) & done; wait; \
	  $(MAKE) --no-print-directory idle-doc

# docs/idle.md from the runs of `make idle-long` in build/idle/ (each run's folder is named by
# signoff after its corner and parameters); a run counts when its deck printed restart_mv
idle-doc:
	@status=0; { echo "# The clock stopped for 1 ms in track and in hold"; echo; \
	    echo "Made by \`make idle-long\` on $(MADE_ON):"; \
	    echo "\`signoff sim CONFIG restart --corner C --at ts=1e-3 --at tmx=10e-9\` (benches/restart.sp with both"; \
	    echo "stops 1 ms long; the core extracted, the other blocks schematic). Each run's figures and notes, as printed:"; \
	    for r in $(IDLE_RUNS); do c=$${r##*:}; echo; echo "## $$c"; echo; echo '```'; \
	      d=$$(ls -d build/idle/$$c/spec/restart/$$c* 2>/dev/null | head -1); \
	      if [ -n "$$d" ] && grep -q '^restart_mv = ' $$d/run.log; then grep -h -E '^(# |restart_mv = )' $$d/run.log; \
	        grep -h -E '^(# |vmax_v = )' $$d/post.log 2>/dev/null || echo "no device voltage (post failed)"; \
	      else echo "the run failed (signoff sim exit $$(cat build/idle/$$c.rc 2>/dev/null)); see build/idle/$$c.log"; status=1; fi; \
	      grep -h '^row ' build/idle/$$c.log | sort -u; echo '```'; done; } > docs/idle.md; cat docs/idle.md; exit $$status

# outside CI: the model bench at all five corners, side by side (one thread each); the runs stay
# under build/model/, their tables and figures go in docs/model.md with the command that made them.
# A corner counts as run when the bench printed its figures: signoff sim's own exit status also
# reflects rows that belong to other corners (model_sfdr is a tt row)
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-all: layout
	@mkdir -p build/model; for c in $(MODEL_CORNERS); do \
	  (signoff sim signoff/abish.toml model --corner $$c --out build/model/$$c -j 1 \
	    > build/model/$$c.log 2>&1; echo $$? > build/model/$$c.rc) & done; wait; \
	  $(MAKE) --no-print-directory model-doc

# docs/model.md from the runs of `make model-all` in build/model/
model-doc:
	@status=0; { echo "# The error and noise model at every corner"; echo; \
	    echo "Made by \`make model-all\` on $(MADE_ON):"; \
	    echo "\`signoff sim signoff/abish.toml model --corner C\` for each corner (benches/model.py; the core"; \
	    echo "extracted, the other blocks schematic; figures from the model). Each run's notes and figures, as printed:"; \
	    for c in $(MODEL_CORNERS); do echo; echo "## $$c"; echo; echo '```'; \
	      log=build/model/$$c/spec/model/$$c/command.log; \
	      if grep -q '^noise_uvrms = ' $$log 2>/dev/null; then grep -h -E '^(# |[a-z_0-9]+ = )' $$log; \
	      else echo "the model bench failed (signoff sim exit $$(cat build/model/$$c.rc)); see build/model/$$c.log"; tail -3 build/model/$$c.log; status=1; fi; \
	      echo '```'; done; } > docs/model.md; exit $$status

# outside CI: the held value of every hold after the supply ramp (benches/wake.sp, benches/wake.toml)
# at the five corners, two at a time, one thread each; the runs stay under build/wake/, their
# printed lines go in docs/wake.md. The channel benches start their records from these figures
WAKE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
wake: layout
	@mkdir -p build/wake; printf '%s\n' $(WAKE_CORNERS) | xargs -P 2 -I{} sh -c \
	  'signoff sim benches/wake.toml wake --corner {} --out build/wake/{} -j 1 > build/wake/{}.log 2>&1; echo $$? > build/wake/{}.rc'; \
	  $(MAKE) --no-print-directory wake-doc

# docs/wake.md from the runs of `make wake` in build/wake/; a corner counts when its deck printed wake_us
wake-doc:
	@status=0; { echo "# The channel's wake-up after the supply ramp"; echo; \
	    echo "Made by \`make wake\` on $(MADE_ON):"; \
	    echo "\`signoff sim benches/wake.toml wake --corner C\` (benches/wake.sp: the whole channel, the core"; \
	    echo "extracted, -FS held from t = 0, the clock from 1.3 us). Each run's printed lines:"; \
	    for c in $(WAKE_CORNERS); do echo; echo "## $$c"; echo; echo '```'; \
	      log=build/wake/$$c/spec/wake/$$c/run.log; \
	      if grep -q '^wake_us = ' $$log 2>/dev/null; then grep -h -E '^"?# held|^wake_us = ' $$log | tr -d '"'; \
	      else echo "the run failed (signoff sim exit $$(cat build/wake/$$c.rc 2>/dev/null)); see build/wake/$$c.log"; status=1; fi; \
	      echo '```'; done; } > docs/wake.md; cat docs/wake.md; exit $$status

# the power cycle of design review V3 (benches/blocks/powerdown.sp, outside CI): a fall from clk's
# fall (2.6 us) in 0.5 us and in 1 us, 5 us off, a power-up again, at the five corners
POWER_RUNS = $(foreach c,$(WAKE_CORNERS),$(c)_0.5u $(c)_1u)
power: layout
	@mkdir -p build/power; printf '%s\n' $(POWER_RUNS) | xargs -P 4 -I{} sh -c \
	  'r={}; signoff sim benches/powerdown.toml powerdown --corner $${r%_*} --at tdown=2.6u --at tfall=$${r##*_} \
	    --out build/power/{} -j 1 > build/power/{}.log 2>&1; echo $$? > build/power/{}.rc'; \
	  $(MAKE) --no-print-directory power-doc

# docs/power.md from the runs of `make power` in build/power/; a run counts when it printed vmax_v
power-doc:
	@status=0; { echo "# The channel through a power cycle"; echo; \
	    echo "Written by \`make power-doc\` on $(MADE_ON) from the runs in build/power/"; \
	    echo "(\`make power\` makes them): \`signoff sim benches/powerdown.toml powerdown --corner C --at tdown=2.6u --at tfall=F\`"; \
	    echo "(benches/blocks/powerdown.sp: the whole channel, the core extracted, +FS held, the clock"; \
	    echo "running; VDD falls to 0 in F from clk's fall at 2.6 us, stays off 5 us, ramps up in 1 us). The"; \
	    echo "figures each run printed: vmax_v the largest device voltage over the run, wake1_us and wake2_us"; \
	    echo "the time after each ramp's end from which every held sample is within 0.5 mV of the last,"; \
	    echo "first2_mv the first held sample after the second ramp against the last (see the deck's header)."; \
	    echo; echo '```'; \
	    for r in $(POWER_RUNS); do log=build/power/$$r.log; \
	      if grep -q 'vmax_v=' $$log 2>/dev/null; then grep -h -E '^powerdown ' $$log; \
	      else echo "$$r: the run failed (signoff sim exit $$(cat build/power/$$r.rc 2>/dev/null)); see $$log"; status=1; fi; \
	    done; echo '```'; } > docs/power.md; cat docs/power.md; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, side by side (abish on 8 cores, the small core block on 1 beside it
# for its first 6 minutes), whatever another said; each one's output is printed in turn and the
# target fails at the end if any failed. abish had 7 cores until the CI runs of b30b76e and
# 143f036 (1849 and 1903 s wall): the core's one core then idled for 20 minutes
signoff: layout
	@mkdir -p build; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  case $$n in abish) j=8;; *) j=1;; esac; \
	  (signoff run -j $$j $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc) & done; wait; \
	  failed=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff-$$n.log; [ "$$(cat build/signoff-$$n.rc)" = 0 ] || failed="$$failed $$c"; done; \
	  if [ -n "$$failed" ]; then echo "== signoff failed:$$failed"; exit 1; fi

# the datasheet's plots and figures table (docs/datasheet/) from the folders of the last `make signoff`
datasheet:
	$(PYTHON) docs/datasheet.py build/signoff/abish build/signoff/abish_core

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"; cat signoff/pending

# pytest, signoff and the pending list all run; the target fails at the end if either failed
test: setup
	@status=0; $(MAKE) --no-print-directory pytest || status=1; \
	  $(MAKE) --no-print-directory signoff || status=1; \
	  $(MAKE) --no-print-directory pending; exit $$status
