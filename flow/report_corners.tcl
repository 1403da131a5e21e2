# Worst setup and hold slack at each corner, after extraction

set stream [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $stream [format "corner %s setup_slack %.4f" $corner [worst_slack -corner $corner -max]]
  puts $stream [format "corner %s hold_slack %.4f" $corner [worst_slack -corner $corner -min]]
}
close $stream

# Clock period and Liberty supply behind each corner's power report

set stream [open [file join $::env(REPORTS_DIR) 6_corner_supply.rpt] w]
puts $stream [format "clock clk period_ns %.4f" [get_property [get_clocks clk] period]]
foreach corner $::env(CORNERS) {
  set library [lindex $::env([string toupper $corner]_LIB_FILES) 0]
  set channel [open $library r]
  set header [read $channel 20000]
  close $channel
  if {![regexp {nom_voltage\s*:\s*([-+0-9.eE]+)} $header -> volts] ||
      ![regexp {nom_temperature\s*:\s*([-+0-9.eE]+)} $header -> celsius]} {
    error "no nominal supply or temperature in $library"
  }
  puts $stream [format "corner %s supply_v %.4f temperature_c %.1f liberty %s" \
    $corner $volts $celsius [file tail $library]]
}
close $stream
