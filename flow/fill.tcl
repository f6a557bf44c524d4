# ----------------------------------------------------------------------------
# fill.tcl    filler cells ahead of detailed routing
# ----------------------------------------------------------------------------
# The stock flow places filler after detailed routing, where the router never
# sees them. Placed here, they are in the routed design that the violation
# count covers. The later fill step then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
