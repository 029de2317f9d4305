# voltquietclock
CONFIG = signoff/voltquietclock.toml
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

BLOCKS = bias vreg pfd cp cpbuf lpf coil vco tspc splitter divsym outbuf div6

.PHONY: test unit signoff tables loop loop-behavioural vco duty ldet pump ripple model logic ripple-2mhz lock clean

test: unit signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --upgrade pip
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

unit: $(VENV)/ready
	python3 -m pytest -q tests tb/test_figures.py

signoff: $(VENV)/ready
	signoff run $(CONFIG)

tables: $(VENV)/ready
	python3 tables/make_tables.py

# one bench at the typical corner, through signoff
loop vco duty ldet pump ripple model logic: $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner typ

# the same loop sequence on behavioural blocks
loop-behavioural: $(VENV)/ready
	python3 bench/pll_bench.py loop --behavioural $(BLOCKS)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ripple at 2 MHz, near the loop bandwidth, at typ outside CI
ripple-2mhz: $(VENV)/ready
	python3 bench/pll_bench.py ripple-2mhz --corner typ --out build/ripple-2mhz/typ
