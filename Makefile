SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the measurements run under signoff as python3, so the venv goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test unit signoff codes lock clean crossed mismatch layout

# chain at typical, figures only
sim: $(VENV)/done layout
	$(SIGNOFF) sim signoff/iniphase.toml chain --corner tt

test: unit signoff

unit: $(VENV)/done
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the last line of each is its verdict
signoff: $(VENV)/done layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# image rejection of codes 01, 10 and 11 on mismatch samples at every corner, too long for CI;
# the logs in build/codes are the record
CODE_BENCHES := image_code01 image_code10 image_code11
CODE_CORNERS ?= tt ss_cold ff_hot
CODE_SAMPLES ?= 4
CODE_JOBS ?= 8

codes: $(VENV)/done
	mkdir -p build/codes
	@status=0; for bench in $(CODE_BENCHES); do for corner in $(CODE_CORNERS); do \
		log=build/codes/$$bench-$$corner.log; \
		$(SIGNOFF) sim signoff/iniphase.toml $$bench --corner $$corner --samples $(CODE_SAMPLES) -j $(CODE_JOBS) --out build/codes/$$bench-$$corner >$$log 2>&1 || status=1; \
		cat $$log; \
	done; done; exit $$status

# SAMPLER LAYOUT
# The GDS is built, never committed; the PNG in doc/ is drawn from it
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.tcl layout/render.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/sampler.tcl $@ < /dev/null > build/layout/sampler.log 2>&1 || (cat build/layout/sampler.log; exit 1)
	$(PYTHON_EXE) layout/render.py $@ doc/sampler-layout.png

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	/usr/bin/env -u VIRTUAL_ENV python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# CROSSED CORNERS
# Each block's shortest bench once at every corner outside the sign-off, failures recorded
comma := ,
space := $(empty) $(empty)
CROSSED_CORNERS := sf_cold sf_hot fs_cold fs_hot ff_low_supply ss_hot ss_cold_rc_low ff_hot_rc_high
CROSSED_LIST := $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS)))
# the other supply and temperature ends of tt, ss and ff, for the pole bench alone
END_CORNERS := tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_high_cold ss_high_hot ff_low_cold ff_high_cold
END_LIST := $(subst $(space),$(comma),$(strip $(END_CORNERS)))
CROSSED_JOBS ?= 4

crossed: $(VENV)/done
	rm -rf build/crossed
	mkdir -p build/crossed
	git rev-parse --short HEAD > build/crossed/commit.txt
	$(SIGNOFF) sim signoff/crossed/crossed_chain.toml lnta gmcell clock pole noise --corner $(CROSSED_LIST) \
		-j $(CROSSED_JOBS) --out build/crossed/chain > build/crossed/chain.log 2>&1 || echo "FAILED chain benches" >> build/crossed/chain.log
	$(SIGNOFF) sim signoff/crossed/crossed_sampler.toml stage1 --corner $(CROSSED_LIST) \
		-j $(CROSSED_JOBS) --out build/crossed/sampler > build/crossed/sampler.log 2>&1 || echo "FAILED sampler bench" >> build/crossed/sampler.log
	$(SIGNOFF) sim signoff/crossed/crossed_chain.toml pole --corner $(END_LIST) \
		-j $(CROSSED_JOBS) --out build/crossed/ends > build/crossed/ends.log 2>&1 || echo "FAILED pole bench at the ends" >> build/crossed/ends.log
	python3 -m measure.crossed build/crossed > doc/notes/crossed-corners-results.md

# MISMATCH
# 30 samples of the image bench at tt, summarised
MISMATCH_JOBS ?= 8

mismatch: $(VENV)/done
	rm -rf build/mismatch
	mkdir -p build/mismatch
	git rev-parse --short HEAD > build/mismatch/commit.txt
	$(SIGNOFF) sim signoff/iniphase.toml image --corner tt --samples 30 -j $(MISMATCH_JOBS) --out build/mismatch/run \
		> build/mismatch/image.log 2>&1 || echo "FAILED image samples" >> build/mismatch/image.log
	python3 -m measure.samples build/mismatch/run image irr_db > doc/notes/image-mismatch-results.md
	python3 -m measure.samples build/mismatch/run image stage1_cm_v > doc/notes/stage1-cm-mismatch-results.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
