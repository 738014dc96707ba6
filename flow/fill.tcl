# Fill goes in before detailed routing, so that the router's own count covers it.
filler_placement $::env(FILL_CELLS)
check_placement
