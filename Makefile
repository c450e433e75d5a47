SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff lock clean

# chain at typical, figures only
sim:
	$(SIGNOFF) sim signoff/iniphase.toml chain --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the last line of each is its verdict
signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
