# Fill cells (no decaps) before detailed routing, so that the router and its DRC count see the final cells.
# The stock fill step after routing then finds no empty site.
filler_placement $::env(FILL_CELLS)
check_placement
