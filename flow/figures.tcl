# ==============================================================================================
# figures.tcl                                  Timing and layout figures of a routed block
# ==============================================================================================

proc required { name } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "figures: $name is not set"
    }
    return $::env($name)
}

proc readable { path } {
    if { ![file readable $path] } {
        error "figures: cannot read $path"
    }
    return $path
}

proc figure { name value } {
    puts "$name = $value"
}

# Each check's own output, kept in a report file and returned as text
proc captured { report command } {
    sta::redirect_string_begin
    set status [catch { uplevel 1 $command } message]
    set text [sta::redirect_string_end]
    set file [open $report a]
    puts $file $text
    close $file
    if { $status } {
        error "figures: $command failed: $message"
    }
    return $text
}

set step   [required FIGURES_STEP]
set design [readable [required FIGURES_DESIGN]]
set folder [required FIGURES_FOLDER]
file mkdir $folder

# Whether a driver's net reaches an input pin or an output port; CTS's dummy loads, tie cells
# and unused inputs drive nets with none, which carry no wire to extract
proc loaded { driver } {
    set block [ord::get_db_block]
    if { [regexp {^(.*)/([^/]+)$} $driver -> instance_name pin_name] } {
        set instance [$block findInst $instance_name]
        if { $instance eq "NULL" } {
            error "figures: no instance $instance_name"
        }
        set net [[$instance findITerm $pin_name] getNet]
    } else {
        set port [$block findBTerm $driver]
        if { $port eq "NULL" } {
            error "figures: no port $driver"
        }
        set net [$port getNet]
    }
    if { $net eq "NULL" } {
        return 0
    }
    foreach terminal [$net getITerms] {
        if { [$terminal isInputSignal] } {
            return 1
        }
    }
    foreach port [$net getBTerms] {
        if { [$port getIoType] eq "OUTPUT" } {
            return 1
        }
    }
    return 0
}

# ---------------------------------------------------------------------------------------------
# Timing at one corner
# ---------------------------------------------------------------------------------------------
# One Liberty only, so that a generated or divided clock takes no latency from another corner.

proc timing_figures { design folder } {
    set corner  [required FIGURES_CORNER]
    set liberty [readable [required FIGURES_LIBERTY]]
    set sdc     [readable [required FIGURES_SDC]]
    set rules   [readable [required FIGURES_RC_RULES]]
    set report  $folder/timing-$corner.rpt
    set spef    $folder/$corner.spef
    file delete $report $spef

    read_liberty $liberty
    read_db $design
    read_sdc $sdc
    set_propagated_clock [all_clocks]

    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    read_spef $spef

    # every net with a driver and a load must carry extracted parasitics
    set annotation [captured $report { report_parasitic_annotation -report_unannotated }]
    if { ![regexp {Found (\d+) unannotated drivers\.\n(.*)Found \d+ partially} $annotation -> count list] } {
        error "figures: no annotation count in report_parasitic_annotation"
    }
    set drivers [split [string trim $list] "\n"]
    if { [llength $drivers] != $count } {
        error "figures: $count unannotated drivers reported, [llength $drivers] listed"
    }
    set unannotated 0
    foreach driver $drivers {
        if { [loaded [string trim $driver]] } {
            incr unannotated
        }
    }
    if { $unannotated != 0 } {
        error "figures: $unannotated loaded nets without parasitics"
    }

    set setup [worst_slack -max]
    set hold  [worst_slack -min]
    if { abs($setup) > 1e20 || abs($hold) > 1e20 } {
        error "figures: no constrained path at $corner"
    }

    captured $report { report_checks -path_delay max -fields {slew cap fanout} -digits 3 }
    captured $report { report_checks -path_delay min -fields {slew cap fanout} -digits 3 }
    captured $report { report_check_types -max_slew -max_capacitance -max_fanout -violators }

    figure corner                     $corner
    figure setup_slack_ns             [format %.3f $setup]
    figure hold_slack_ns              [format %.3f $hold]
    figure max_slew_violations        [sta::max_slew_violation_count]
    figure max_capacitance_violations [sta::max_capacitance_violation_count]
    figure max_fanout_violations      [sta::max_fanout_violation_count]
}

# ---------------------------------------------------------------------------------------------
# Layout: router's DRC, antennas, cells
# ---------------------------------------------------------------------------------------------

proc layout_figures { design folder } {
    set drc_report     $folder/drc.rpt
    set antenna_report $folder/antenna.rpt
    file delete $drc_report $antenna_report

    read_db $design
    set block [ord::get_db_block]
    set unit  [$block getDbUnitsPerMicron]

    # router's checks on the final layout, one marker a violation
    drt::check_drc -output_file $drc_report
    set file [open [readable $drc_report]]
    set drc 0
    foreach line [split [read $file] "\n"] {
        if { [string match "violation type:*" [string trim $line]] } {
            incr drc
        }
    }
    close $file

    set antenna [check_antennas -report_file $antenna_report]
    if { ![string is integer -strict $antenna] } {
        error "figures: check_antennas gave '$antenna'"
    }

    # logic cells are those with an output; fill, decap, tap and diode cells have none
    set cells 0
    set area  0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        set logic  0
        foreach terminal [$master getMTerms] {
            if { [$terminal getSigType] eq "SIGNAL" && [$terminal getIoType] eq "OUTPUT" } {
                set logic 1
            }
        }
        if { $logic } {
            incr cells
            set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($unit * $unit) }]
        }
    }
    if { $cells == 0 } {
        error "figures: no logic cell in $design"
    }
    set die [$block getDieArea]
    set die_area [expr { double([$die dx]) * [$die dy] / ($unit * $unit) }]

    figure drc_violations     $drc
    figure antenna_violations $antenna
    figure cells              $cells
    figure area_um2           [format %.1f $area]
    figure die_area_um2       [format %.1f $die_area]
}

# ---------------------------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------------------------

switch -- $step {
    timing  { timing_figures $design $folder }
    layout  { layout_figures $design $folder }
    default { error "figures: unknown step '$step'" }
}
