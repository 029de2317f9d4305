# voltquietclock
CONFIG = signoff/voltquietclock.toml
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
# Transient runs by what they simulate (bench/deck_cache.py): the benches that fit the loop at a
# corner, and the planted faults' reruns, read a run already made instead of making it again.
export VQC_DECK_CACHE ?= $(CURDIR)/build/deck_cache

BLOCKS = bias vreg pfd cp cpbuf lpf coil vco tspc splitter divsym outbuf div6

.PHONY: test unit signoff signoff-pll signoff-clkout tables loop loop-behavioural vco duty ldet pump ripple model logic stress startup ripple-2mhz lock clean layout extract lock-states

# the two sign-off runs side by side, each log printed whole when it ends
test: unit
	$(MAKE) -j2 --output-sync=target signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --upgrade pip
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

unit: $(VENV)/ready
	python3 -m pytest -q tests tb/test_figures.py

signoff: signoff-pll signoff-clkout

signoff-pll: $(VENV)/ready extract
	signoff run $(CONFIG)

signoff-clkout: $(VENV)/ready layout
	signoff run signoff/clkout.toml

tables: $(VENV)/ready
	python3 tables/make_tables.py

# one bench at the typical corner, through signoff, which needs the drawn block extracted
loop vco duty ldet pump ripple model logic stress startup: $(VENV)/ready extract
	signoff sim $(CONFIG) $@ --corner typ

# the same loop sequence on behavioural blocks
loop-behavioural: $(VENV)/ready
	python3 bench/pll_bench.py loop --behavioural $(BLOCKS)

# the drawn clkout block, written to build/gds/clkout.gds
layout: $(VENV)/ready
	python3 layout/clkout.py

# Magic's extraction of it, and the same with its fingers merged for the whole-loop decks
extract: layout
	signoff extract signoff/clkout.toml clkout
	python3 layout/fingers.py build/extracted/clkout.spice build/extracted/clkout.fingers.spice

# The loop and ripple benches' held runs start from the lock states in bench/lock_states.json.
# After a change to the oscillator, its rail or the dividers, these runs stop after their presets
# and the table takes what they ended on. A missed row makes signoff exit non-zero, so each
# run's status is ignored and the gatherer fails where a state file is missing.
STATE_BENCHES = loop ripple
STATE_CORNERS = typ slow fast
lock-states: $(VENV)/ready extract
	mkdir -p build/lock_states
	for bench in $(STATE_BENCHES); do for corner in $(STATE_CORNERS); do \
	  VQC_PRESETS_ONLY=1 signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/lock_states/$${bench}_$$corner > build/lock_states/$${bench}_$$corner.log 2>&1 & \
	done; done; wait
	python3 bench/lock_states.py $(foreach b,$(STATE_BENCHES),$(foreach c,$(STATE_CORNERS),build/lock_states/$(b)_$(c)))

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ripple at 2 MHz, near the loop bandwidth, at typ outside CI
ripple-2mhz: $(VENV)/ready
	python3 bench/pll_bench.py ripple-2mhz --corner typ --out build/ripple-2mhz/typ

# the logic through the stock OpenROAD flow, timed at the slow and the fast corner
.PHONY: flow
flow: $(VENV)/ready
	python3 flow/flow_bench.py --out build/flow

# each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: $(VENV)/ready extract
	$(MAKE) -f crossings/crossings.mk
