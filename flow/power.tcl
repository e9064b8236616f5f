# LIBRARIES AND DESIGN
foreach library $env(NOTORU_POWER_LIBS) {
    read_liberty $library
}
read_verilog $env(NOTORU_POWER_NETLIST)
link_design notoru_ctrl
if {$env(NOTORU_POWER_SPEF) ne ""} {
    read_spef $env(NOTORU_POWER_SPEF)
}
set_cmd_units -time ns -capacitance fF

# CLOCKS AT THE LOCKED 6.0 GHZ POINT
# Power needs the running frequencies, not the timing constraints: CKR follows FREF
# at 250 MHz in lock, q2 is CKV / 8 and MON is CKV / 16.
create_clock -name fref -period 4.0 [get_ports fref]
create_clock -name ckr -period 4.0 [get_ports ckr]
create_clock -name q2 -period [expr {8.0 / 6.0}] [get_ports q2]
create_clock -name mon -period [expr {16.0 / 6.0}] [get_ports mon]
set_propagated_clock [all_clocks]
set_clock_groups -asynchronous -group fref -group ckr -group q2 -group mon
set_input_transition 0.02 [all_inputs]

# ACTIVITY FROM THE LOCKED GATE-LEVEL RUN
# Each row names a port or a net of the netlist. A port takes its activity directly,
# and a net passes it to the pin that drives it. Clock ports keep their clock's rate.
# Rows that match nothing are counted, and the bench fails on more than a few.
source $env(NOTORU_POWER_ACTIVITY)
set per_unit [sta::time_ui_sta 1.0]
set nets_by_name [dict create]
foreach net [get_nets *] {
    dict set nets_by_name [get_full_name $net] $net
}
set annotated_ports 0
set annotated_nets 0
set missed 0
foreach row $activities {
    lassign $row name density duty
    set density [expr {$density * $per_unit}]
    set port [get_ports -quiet $name]
    if {[llength $port] == 1 && [get_property $port direction] eq "input"} {
        if {![sta::is_clock_src [sta::get_port_pin $port]]} {
            set_power_activity -input_ports $port -density $density -duty $duty
        }
        incr annotated_ports
        continue
    }
    if {![dict exists $nets_by_name $name]} {
        incr missed
        continue
    }
    set drivers [get_pins -quiet -of_objects [dict get $nets_by_name $name] -filter "direction == output"]
    if {[llength $drivers] == 0} {
        incr missed
        continue
    }
    set_power_activity -pins $drivers -density $density -duty $duty
    incr annotated_nets
}
puts "activity rows [llength $activities], ports $annotated_ports, nets $annotated_nets, not found $missed"
report_activity_annotation

# POWER
report_power -digits 6
