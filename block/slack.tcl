# worst setup and hold slack of the routed block at each corner of the library
read_db $::env(BLOCK_ODB)
define_corners {*}$::env(BLOCK_CORNERS)
foreach corner $::env(BLOCK_CORNERS) {
  read_liberty -corner $corner $::env(BLOCK_LIB_$corner)
}
read_sdc $::env(BLOCK_SDC)

# one extraction from the routed wires serves both corners
if {$::env(BLOCK_SPEF) ne ""} {
  foreach corner $::env(BLOCK_CORNERS) {
    read_spef -corner $corner $::env(BLOCK_SPEF)
  }
}

foreach corner $::env(BLOCK_CORNERS) {
  foreach {check kind} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $kind]
    puts "slack $corner $check [format %.3f [expr {$slack * 1e9}]]"
  }
}
