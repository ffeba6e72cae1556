# ----------------------------------------------------------------------------
# cts.tcl: keeps the tree builder off the RTL's own clock nets
# ----------------------------------------------------------------------------
# Clock nets
# The clock root drives the five gates directly, as sized in the RTL, and the enables,
# interlocks and latch gates have their own kit gates. Skipping the root net CLK (this
# runs as PRE_CTS_TCL) skips every net below it.
set_cts_config -skip_nets {CLK}
