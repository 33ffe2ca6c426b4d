# Routed timing at one corner

foreach name {OKALO_ODB OKALO_SPEF OKALO_LIB OKALO_SDC OKALO_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    set $name $::env($name)
}

# Load the routed design with one corner only
read_db $OKALO_ODB
read_liberty $OKALO_LIB

# Read the constraints before the parasitics, since a port load set after
# read_spef is timed without them until the SPEF is read again.
set ::clock_tree_built 1
source $OKALO_SDC
read_spef $OKALO_SPEF

# Report the worst paths and slacks
set report [open $OKALO_REPORT w]
puts $report "corner library $OKALO_LIB"
puts $report "time unit [sta::unit_scale time] s"
close $report
report_parasitic_annotation >> $OKALO_REPORT
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $OKALO_REPORT
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $OKALO_REPORT
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $OKALO_REPORT
report_worst_slack -max -digits 4 >> $OKALO_REPORT
report_worst_slack -min -digits 4 >> $OKALO_REPORT
