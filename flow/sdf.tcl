source $::env(ARNSTAGE_ROOT)/flow/routed_block.tcl

# SDF
foreach corner $corners {
  write_sdf -corner $corner -no_timestamp $::env(SDF_DIR)/encoder_$corner.sdf
}
