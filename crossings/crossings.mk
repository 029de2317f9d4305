# Short benches at the crossings of the specification's ranges, outside CI
# Run from the project's root: make -f crossings/crossings.mk [loop LOOP_AT=slow_cold]
CONFIG = crossings/crossings.toml
OUT = build/crossings
CROSSINGS = slow_cold fast_hot_low ss_bcs ff_wcs
SHORT = vco pump duty ldet
LOOP_AT = slow_cold

runs = $(foreach bench,$(1),$(foreach crossing,$(CROSSINGS),$(OUT)/$(bench)_$(crossing)/done))

.PHONY: all short model loop

# The model bench runs two simulators of its own, so its runs go one at a time after the
# others, which run three at once.
all:
	-$(MAKE) -k -j3 -f crossings/crossings.mk short
	$(MAKE) -k -j1 -f crossings/crossings.mk model

short: $(call runs,$(SHORT))
model: $(call runs,model)
loop: $(OUT)/loop_$(LOOP_AT)/done

# One signoff sim a bench and crossing, each in its own folder. A missed row makes signoff
# exit non-zero, and the run is still kept, so the exit status goes into the log and done.
$(OUT)/%/done:
	@mkdir -p $(OUT); bench=$$(echo $* | cut -d_ -f1); crossing=$$(echo $* | cut -d_ -f2-); \
	start=$$(date +%s); \
	signoff sim $(CONFIG) $$bench --corner $$crossing --samples 0 -j 1 --out $(OUT)/$* > $(OUT)/$*.log 2>&1; \
	status=$$?; echo "wall_s $$(( $$(date +%s) - start )) exit $$status" | tee -a $(OUT)/$*.log > $@; \
	echo "$* exit $$status"
