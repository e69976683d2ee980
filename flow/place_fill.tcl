# Fill ahead of detailed routing

# Place fill now, so the router sees it and its violation count covers it
filler_placement $::env(FILL_CELLS)
check_placement
