set derate 0.05

# routed design at one corner
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

set_timing_derate -late [expr {1.0 + $derate}] -cell_delay -net_delay
set_timing_derate -early [expr {1.0 - $derate}] -cell_delay -net_delay

# derate as the timer holds it
# a line without -cell_delay or -net_delay applies to both
set written $::env(TIMING_OUT).sdc
write_sdc $written
set channel [open $written r]
set applied [dict create]
foreach line [split [read $channel] "\n"] {
  if {![string match "set_timing_derate *" $line]} {
    continue
  }
  set types {}
  set edge ""
  set value ""
  foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
    switch -- $word {
      -cell_delay { lappend types cell }
      -net_delay { lappend types net }
      -early { set edge early }
      -late { set edge late }
      default {
        if {[string is double -strict $word]} {
          set value $word
        } else {
          error "unexpected word in derate: $line"
        }
      }
    }
  }
  if {$edge eq "" || $value eq ""} {
    error "unparsed derate: $line"
  }
  if {$types eq {}} {
    set types {cell net}
  }
  foreach type $types {
    dict set applied $type,$edge $value
  }
}
close $channel

set derate_pct {}
foreach type {cell net} {
  foreach edge {early late} {
    if {![dict exists $applied $type,$edge]} {
      error "no $edge derate on $type delays"
    }
    set factor [dict get $applied $type,$edge]
    lappend derate_pct [expr {100.0 * abs($factor - 1.0)}]
  }
}
set derate_pct [tcl::mathfunc::min {*}$derate_pct]

# clock
set clocks [all_clocks]
if {[llength $clocks] != 1} {
  error "expected one clock, found [llength $clocks]"
}
set period [get_property [lindex $clocks 0] period]

# slack
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path (slack $slack)"
  }
}
report_checks -path_delay max -group_path_count 3 > $::env(TIMING_OUT).setup.rpt
report_checks -path_delay min -group_path_count 3 > $::env(TIMING_OUT).hold.rpt

set channel [open $::env(TIMING_OUT) w]
puts $channel [format "setup %.3f" $setup]
puts $channel [format "hold %.3f" $hold]
puts $channel [format "period %.3f" $period]
puts $channel [format "derate %.4f" $derate_pct]
close $channel
