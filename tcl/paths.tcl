# OpenSTA reports of register-to-register setup (max) or hold (min) paths, chosen (select) or given pin for pin
# (retime), or the design's SDF from the Liberty (sdf).
# Environment: IXCOR_LIBERTY, IXCOR_NETLIST, IXCOR_TOP, IXCOR_SDC, IXCOR_MODE, IXCOR_DELAY, IXCOR_COUNT,
# IXCOR_PER_ENDPOINT, IXCOR_THROUGH_CELL (optional), IXCOR_THROUGH, IXCOR_SDF (written in sdf mode, read where
# given in the others and written again from the annotated design), IXCOR_OUT
set out $::env(IXCOR_OUT)
set mode $::env(IXCOR_MODE)
if {$mode ne "select" && $mode ne "retime" && $mode ne "sdf"} {
    error "IXCOR_MODE is '$mode', not select or retime, and not sdf"
}
set sdf ""
if {[info exists ::env(IXCOR_SDF)]} {
    set sdf $::env(IXCOR_SDF)
}
if {$mode eq "sdf" && $sdf eq ""} {
    error "IXCOR_MODE is sdf but IXCOR_SDF names no file to write"
}
set delay ""
if {$mode ne "sdf"} {
    set delay $::env(IXCOR_DELAY)
    if {$delay ne "max" && $delay ne "min"} {
        error "IXCOR_DELAY is '$delay', not max or min"
    }
}

read_liberty $::env(IXCOR_LIBERTY)
read_verilog $::env(IXCOR_NETLIST)
link_design $::env(IXCOR_TOP)
read_sdc $::env(IXCOR_SDC)

# SDF delays to 6 decimals of the Liberty's time unit (ns), so a 17-stage path rounds by less than 0.01 ps
set sdf_options {-digits 6 -no_timestamp -no_version}
if {$mode eq "sdf"} {
    write_sdf {*}$sdf_options $sdf
    exit
}

if {$sdf ne ""} {
    read_sdf $sdf
    sta::redirect_file_begin $out/annotated.txt
    report_annotated_delay -report_unannotated
    sta::redirect_file_end
    # every delay of the design as read, for comparison with the SDF from the Liberty alone
    write_sdf {*}$sdf_options $out/rewritten.sdf
}

# report_units takes no redirection of its own
sta::redirect_file_begin $out/units.txt
report_units
sta::redirect_file_end

# OpenSTA 3.1.0's JSON has no rise or fall marks and prints 4 significant digits, so every report is also
# written as text with 6 decimals. The launch clock slew is taken from the text, which prints the clock
# transition that CLK to Q was timed with, where the JSON prints 0.
proc report {options name} {
    global out delay
    set fields {slew cap input_pins fanout}
    report_checks -path_delay $delay {*}$options -format json -fields $fields > $out/$name.json
    report_checks -path_delay $delay {*}$options -format full -fields $fields -digits 6 > $out/$name.txt
}

if {$mode eq "select"} {
    set options [list -from [all_registers -clock_pins] -to [all_registers -data_pins] \
        -group_path_count $::env(IXCOR_COUNT) -endpoint_path_count $::env(IXCOR_PER_ENDPOINT)]
    # only paths through an output pin of some instance of one cell
    if {[info exists ::env(IXCOR_THROUGH_CELL)] && $::env(IXCOR_THROUGH_CELL) ne ""} {
        set cells [get_cells -filter "ref_name == $::env(IXCOR_THROUGH_CELL)" *]
        if {[llength $cells] == 0} {
            error "the netlist holds no instance of $::env(IXCOR_THROUGH_CELL)"
        }
        lappend options -through [get_pins -of_objects $cells -filter "direction == output"]
    }
    report $options select
} else {
    # one path a line: pin edge pairs from the launch CLK to the capture pin
    set handle [open $::env(IXCOR_THROUGH)]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set index 0
    foreach line $lines {
        incr index
        set points [string trim $line]
        if {[llength $points] < 4 || [llength $points] % 2} {
            error "line $index of $::env(IXCOR_THROUGH) is not pin and edge pairs from a launch to a capture pin"
        }
        set options {}
        set last [expr {[llength $points] / 2 - 1}]
        set position 0
        foreach {pin edge} $points {
            if {$edge ne "rise" && $edge ne "fall"} {
                error "line $index of $::env(IXCOR_THROUGH) gives $pin the edge '$edge'"
            }
            if {$position == 0} {
                lappend options -${edge}_from $pin
            } elseif {$position == $last} {
                lappend options -${edge}_to $pin
            } else {
                lappend options -${edge}_through $pin
            }
            incr position
        }
        # ixcor's registers have no setup or hold time yet, so OpenSTA calls these paths unconstrained
        report [concat $options -unconstrained] path$index
    }
}
exit
