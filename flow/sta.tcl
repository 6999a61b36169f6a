# -----------------------------------------------------------------------------
# sta.tcl : worst slack of the routed sequencer, one corner
# -----------------------------------------------------------------------------

foreach library $env(STA_LIBERTY) {
  read_liberty $library
}
read_verilog $env(STA_RESULTS)/6_final.v
link_design toktally_sequencer
read_spef $env(STA_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $env(STA_SDC)

# A load set after the parasitics is timed wrongly until they are read again.
read_spef $env(STA_RESULTS)/6_final.spef

puts "setup_slack_$env(STA_CORNER)_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_$env(STA_CORNER)_ns = [format %.4f [worst_slack -min]]"
