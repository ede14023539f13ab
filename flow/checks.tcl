# Routing checks of the flow's final odb: the detailed router's DRC markers as the odb
# holds them, antennas and unrouted signal nets. Environment: CHECK_ODB, CHECK_ANTENNA_REPORT.

read_db $::env(CHECK_ODB)
set block [ord::get_db_block]

# the detailed router keeps its last iteration's markers in the category DRC
set markers [$block findMarkerCategory DRC]
if { $markers eq "NULL" } {
  error "the odb holds no DRC markers of the detailed router"
}
puts "router drc markers [$markers getMarkerCount]"

check_antennas -report_file $::env(CHECK_ANTENNA_REPORT)

# a signal net with two or more pins and no wire
set signal_nets 0
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr signal_nets
  if { [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "signal nets $signal_nets"
puts "unrouted nets $unrouted"
