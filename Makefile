# voltquietclock
PYTHON ?= python3
CONFIG = signoff/voltquietclock.toml

.PHONY: test unit signoff tables loop loop-behavioural vco duty lock clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

tables:
	$(PYTHON) tables/make_tables.py

# one bench at the typical corner, through signoff
loop vco duty:
	signoff sim $(CONFIG) $@ --corner typ

# the same loop sequence on the behavioural blocks
loop-behavioural:
	$(PYTHON) bench/pll_bench.py loop --behavioural bias vreg pfd cp cpbuf lpf coil vco tspc splitter divsym outbuf div6

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
