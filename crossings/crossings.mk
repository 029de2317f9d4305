# Benches at the crossings of the specification's ranges, outside CI
# Run from the project's root: make -f crossings/crossings.mk [short | model | long | loop LOOP_AT=slow_cold]
CONFIG = crossings/crossings.toml
OUT = build/crossings
CROSSINGS = slow_cold fast_hot_low ss_bcs ff_wcs
SHORT = vco pump duty ldet stress startup
LONG = ripple jitter
LOOP_AT = slow_cold
JOBS = 3

runs = $(foreach bench,$(1),$(foreach crossing,$(CROSSINGS),$(OUT)/$(bench)_$(crossing)/done))

.PHONY: all short model long loop

# The model and coldstart benches run two simulators of their own, so their runs go one at a
# time after the short ones, which run three at once. The long benches take up to half an hour a run and come last.
all:
	-$(MAKE) -k -j$(JOBS) -f crossings/crossings.mk short
	-$(MAKE) -k -j1 -f crossings/crossings.mk model
	$(MAKE) -k -j$(JOBS) -f crossings/crossings.mk long

short: $(call runs,$(SHORT))
model: $(call runs,model coldstart)
long: $(call runs,$(LONG) loop) $(OUT)/mismatch_pump_done
loop: $(OUT)/loop_$(LOOP_AT)/done

# One signoff sim a bench and crossing, each in its own folder. A missed row makes signoff
# exit non-zero, and the run is still kept, so the exit status goes into the log and done.
$(OUT)/%/done:
	@mkdir -p $(OUT); bench=$$(echo $* | cut -d_ -f1); crossing=$$(echo $* | cut -d_ -f2-); \
	start=$$(date +%s); \
	signoff sim $(CONFIG) $$bench --corner $$crossing --samples 0 -j 1 --out $(OUT)/$* > $(OUT)/$*.log 2>&1; \
	status=$$?; echo "wall_s $$(( $$(date +%s) - start )) exit $$status" | tee -a $(OUT)/$*.log > $@; \
	echo "$* exit $$status"

# the pump's ten mismatch samples at every crossing, for reference_spur_mismatch
$(OUT)/mismatch_pump_done:
	@mkdir -p $(OUT); for crossing in $(CROSSINGS); do \
	start=$$(date +%s); \
	signoff sim $(CONFIG) pump --corner $$crossing --samples 10 -j 2 --out $(OUT)/pump_mismatch_$$crossing > $(OUT)/pump_mismatch_$$crossing.log 2>&1; \
	status=$$?; echo "wall_s $$(( $$(date +%s) - start )) exit $$status" >> $(OUT)/pump_mismatch_$$crossing.log; \
	echo "pump_mismatch_$$crossing exit $$status"; done; touch $@
