# Fill goes in ahead of detailed routing, so the router's violation count
# covers the fill cells as well.
filler_placement $::env(FILL_CELLS)
check_placement
