# ==============================================================================
# pre_route.tcl : fill cells ahead of detailed routing
# ==============================================================================
# The router then sees the fill, and the fill step after it finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
