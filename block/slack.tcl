# worst slack and clock skew of the routed block at each corner of the library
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

# no clock tree is built, so the clock is propagated through its routed net
# to give each register its own latency
set_propagated_clock [all_clocks]

# instances by cell
set cells {}
foreach instance [[ord::get_db_block] getInsts] {
  dict incr cells [[$instance getMaster] getName]
}
foreach name [lsort [dict keys $cells]] {
  puts "cell $name [dict get $cells $name]"
}
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set async_pins [all_registers -async_pins]
puts "registers [llength $clock_pins]"

# a slack with no path behind it comes back as a huge number and is printed
# as none, which the parser refuses
proc nanoseconds {seconds} {
  if {abs($seconds) > 1e-3} { return none }
  return [format %.3f [expr {$seconds * 1e9}]]
}

proc checks {corner name ends roles} {
  foreach end $ends {
    if {[$end check_role] in $roles} {
      puts "check $corner $name [get_full_name [$end pin]] [nanoseconds [$end slack]]"
    }
  }
}

foreach corner $::env(BLOCK_CORNERS) {
  foreach {check kind} {setup max hold min} {
    puts "slack $corner $check [nanoseconds [sta::worst_slack_scene [sta::find_scene $corner] $kind]]"
  }
  if {$clock_pins eq ""} continue

  # hold between registers, apart from the port paths
  set count [expr {2 * [llength $data_pins]}]
  checks $corner register_hold [find_timing_paths -from $clock_pins -to $data_pins -path_delay min -scenes $corner \
    -endpoint_path_count 1 -group_path_count $count] hold

  # release of the asynchronous clear
  set ends [find_timing_paths -to $async_pins -path_delay min_max -scenes $corner -endpoint_path_count 1 \
    -group_path_count [expr {2 * [llength $async_pins]}]]
  foreach role {recovery removal} {
    checks $corner $role $ends $role
  }

  # spread of the rising edge over the register clock pins of each clock
  sta::redirect_string_begin
  report_clock_latency -scenes $corner -digits 4
  set report [sta::redirect_string_end]
  set clock ""
  set edges ""
  foreach line [split $report "\n"] {
    set line [string trim $line]
    regexp {^Clock (\S+)$} $line -> clock
    if {[regexp {^(rise|fall) -> (rise|fall)$} $line -> from to]} { set edges "$from $to" }
    if {$edges eq "rise rise" && [regexp {^(-?[0-9.]+) skew$} $line -> value]} {
      puts "skew $corner $clock [format %.1f [expr {$value * 1e3}]]"
    }
  }
}
