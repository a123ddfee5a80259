# BENTIS make targets

PYTHON ?= python3
CONFIG := signoff/bentis.toml
CORNER ?= tt

.PHONY: check test signoff interleave bench lock results

# unit tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, timed
signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '/corners\.toml$$'); do \
	    start=$$(date +%s); \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

# the main job: the interleaved record at one corner
interleave:
	signoff sim $(CONFIG) interleave --corner $(CORNER)

# any bench at one corner, as in make bench BENCH=clkgen CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# write the README's results table from the last signoff run
results:
	$(PYTHON) doc/results.py build/signoff/bentis README.md
