# LIBERTY CORNERS
# The flow's slow and fast corners, and ss at -40 C, which is slower than ss at 100 C for this block
# and is timed here only, because the stock flow repairs against one slow corner.
set corners {slow cold fast}
set liberty [dict create slow $::env(SLOW_LIB_FILES) cold $::env(COLD_LIB_FILES) \
  fast $::env(FAST_LIB_FILES)]
define_corners {*}$corners
foreach corner $corners {
  foreach file [dict get $liberty $corner] {
    read_liberty -corner $corner $file
  }
}

# ROUTED BLOCK
# The flow's own extraction and the committed SDC, which holds the derates
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(ARNSTAGE_ROOT)/flow/encoder.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
