SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the measurements run under signoff as python3, so the venv goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test unit signoff lock clean

# chain at typical, figures only
sim: $(VENV)/done
	$(SIGNOFF) sim signoff/iniphase.toml chain --corner tt

test: unit signoff

unit: $(VENV)/done
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the last line of each is its verdict
signoff: $(VENV)/done
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	/usr/bin/env -u VIRTUAL_ENV python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
