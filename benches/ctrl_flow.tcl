# cabhold_ctrl slack at one corner

# Load the routed controller at this corner
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design cabhold_ctrl
set ::clock_tree_built 1
source $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints cover every path
check_setup -verbose

# Report the worst path and its slack
set kind $::env(CTRL_CHECK)
if {$kind eq "setup"} {
    report_checks -path_delay max -format full_clock_expanded -digits 4
    puts "worst_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
} else {
    report_checks -path_delay min -format full_clock_expanded -digits 4
    puts "worst_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
}
