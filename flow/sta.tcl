# one corner: the final netlist and its parasitics; env LIB NETLIST SPEF SDC CHECK (max|min)
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design march_cm
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]

# unannotated: spare adder outputs and the tree's dummy loads, which drive nothing
report_parasitic_annotation -report_unannotated
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
report_checks -path_delay $env(CHECK) -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators

# every port but the clock must be timed in this check
set pin_worst INF
set untimed 0
foreach p [get_ports * -filter "direction != inout"] {
    set name [get_full_name $p]
    if {$name eq "clk"} continue
    set s [get_property $p slack_$env(CHECK)]
    if {$s eq "INF"} { puts "untimed: $name"; incr untimed; continue }
    if {[string match mem_* $name] && ($pin_worst eq "INF" || $s < $pin_worst)} { set pin_worst $s }
}
puts "untimed_ports = $untimed"
puts "macro_pin_slack = $pin_worst"
puts "worst_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $env(CHECK)]]]"
