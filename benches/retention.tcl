#------------------------------------------------------------------------------
# retention.tcl
# Dynamic-node retention with the clock stopped
#------------------------------------------------------------------------------

# tclsh benches/retention.tcl [-corner C -temp T -dir FOLDER] [-liberty LIB] [CELL ...]
# tclsh benches/retention.tcl -report OUT RESULTS ...
# tclsh benches/retention.tcl -compare reports/retention.txt [-cells LIST] RESULTS ...
# tclsh benches/retention.tcl -held-phase reports/retention.txt

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $bench::root scripts liberty.tcl]

namespace eval retention {
    variable self [file normalize [info script]]

    # Held phase: the run after the clock edge, the data toggle after the
    # edge's ramp, the judgement after the toggle, and the move that fails
    variable run_length  5e-6
    variable toggle_gap  1e-9
    variable judge_delay 1e-9
    variable move        0.30

    # Quick edges that set the state, one step apart
    variable step 2e-9

    # Largest time step over the held phase
    variable max_step 0.5e-9

    variable load 4e-15
    variable liberty [list [file join $bench::root lib tspc_hs__tt_025C_1v80.lib] \
                          [file join $bench::root lib ext tspc_hs_ext__tt_025C_1v80.lib]]
    variable phases {clk_low clk_high}
    variable libraries [dict create]

    # Largest move of a time between a run and the committed report
    variable tolerance 0.01

    # A held phase is never shorter than half a period at 10 MHz, the limit
    # of the retention row
    variable rated_mhz 10.0
}

#------------------------------------------------------------------------------
# Schematic and Liberty
#------------------------------------------------------------------------------

# Dynamic nodes of a schematic, each a dict of node, phase and conditions
# ({expression level} pairs). The block ends at a bare "*" or at the first
# line that is not a comment.
proc retention::dynamic_nodes {path} {
    if {![file exists $path]} {
        error "retention: no schematic $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set start [lsearch -regexp $lines {^\*\s*Dynamic nodes:\s*$}]
    if {$start < 0} {
        error "retention: $path has no \"* Dynamic nodes:\" block"
    }
    set nodes {}
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\*\s*\S} $line]} break
        set text [string trim [string range $line 1 end]]
        set pattern {^(\w+)\s+floats while CLK is (low|high)((?:\s+and\s+[\w&|!()]+\s+is\s+(?:low|high))*)$}
        if {![regexp $pattern $text -> node level rest]} {
            error "retention: $path: cannot read the dynamic-node line \"$line\""
        }
        set conditions {}
        foreach {- expression state} [regexp -all -inline {and\s+([\w&|!()]+)\s+is\s+(low|high)} $rest] {
            lappend conditions [list $expression [expr {$state eq "high"}]]
        }
        lappend nodes [dict create node $node phase [expr {$level eq "low" ? "clk_low" : "clk_high"}] \
            conditions $conditions]
    }
    if {![llength $nodes]} {
        error "retention: $path has an empty dynamic-node block"
    }
    return $nodes
}

# Names that a condition expression reads
proc retention::names {expression} {
    return [regexp -all -inline {[A-Za-z_]\w*} $expression]
}

# Value of an expression of names with ! & | and parentheses, from a dict
# of levels (0 or 1)
proc retention::holds {expression levels} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "retention: the condition $expression names $token, which has no level"
            }
            append text " [dict get $levels $token] "
        } elseif {$token in {! & | ( )}} {
            append text [string map {& " && " | " || "} $token]
        } else {
            error "retention: the condition $expression holds \"$token\""
        }
    }
    if {[catch {expr $text} value] || ![string is boolean -strict $value]} {
        error "retention: cannot evaluate the condition $expression"
    }
    return [expr {$value ? 1 : 0}]
}

# CLK max_transition of a cell in ns, from the first of the Liberty files
# that holds the cell
proc retention::clock_slew {paths cell} {
    variable libraries
    set path ""
    foreach candidate $paths {
        if {![dict exists $libraries $candidate]} {
            if {![file exists $candidate]} continue
            dict set libraries $candidate [liberty::read $candidate]
        }
        if {![catch {liberty::cell [dict get $libraries $candidate] $cell}]} {
            set path $candidate
            break
        }
    }
    if {$path eq ""} {
        error "retention: no Liberty of [join $paths {, }] holds $cell"
    }
    set library [dict get $libraries $path]
    set pins [liberty::groups [liberty::cell $library $cell] pin CLK]
    if {[llength $pins] != 1} {
        error "retention: $path has no pin CLK in $cell"
    }
    set value [liberty::attribute [lindex $pins 0] max_transition ""]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "retention: $path gives $cell no CLK max_transition"
    }
    return [expr {$value * [liberty::ns_factor $library]}]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Data pins and their function for a cell of the characteriser's sequences
proc retention::data_pins {cell} {
    if {![dict exists $arcs::cells $cell]} {
        error "retention: no sequences for $cell"
    }
    set spec [dict get $arcs::cells $cell]
    set storage [lrange [dict get $spec storage] 1 end]
    set function [expr {[dict exists $storage data_in] ? [dict get $storage data_in] : [dict get $storage next_state]}]
    set pins {}
    foreach pin [dict get $spec inputs] {
        if {$pin eq [dict get $spec clock] || [dict exists [held_pins $cell] $pin]} continue
        lappend pins $pin
    }
    return [list $pins $function]
}

# Pins that a cell's sequences hold at one level, such as an inactive
# reset, as a dict of pin and level
proc retention::held_pins {cell} {
    set spec [dict get $arcs::cells $cell]
    return [expr {[dict exists $spec held] ? [dict get $spec held] : {}}]
}

# Runs of a cell: each phase in which a node floats, each stored value, the
# data held and toggled. Evaluation inputs only rise in their phase, and
# only while the function stays 0.
proc retention::runs {cell nodes} {
    variable phases
    lassign [data_pins $cell] pins function
    set spec [dict get $arcs::cells $cell]
    set evaluation [expr {[dict exists $spec evaluation] ? [dict get $spec evaluation] : {}}]
    set storage [lrange [dict get $spec storage] 1 end]
    set open_phase [expr {[dict exists $storage enable] && [dict get $storage enable] eq "!CLK" ? "clk_low" : "clk_high"}]

    set runs {}
    foreach phase $phases {
        if {[lsearch -exact [lmap node $nodes {dict get $node phase}] $phase] < 0} continue
        foreach value {0 1} {
            set start [held_pins $cell]
            foreach pin $pins {dict set start $pin $value}
            if {[arcs::value $function $start] != $value} {
                error "retention: $cell stores [arcs::value $function $start], not $value, with every data pin at $value"
            }
            lappend runs [dict create cell $cell phase $phase value $value start $start toggled {} \
                case q${value}_held]

            set choices [list $pins]
            if {[llength $evaluation] && $phase eq $open_phase} {
                set choices {}
                foreach subset [lrange [arcs::states $pins] 1 end] {
                    set toggled [lmap {pin bit} $subset {if {!$bit} continue; set pin}]
                    if {[llength $toggled]} {lappend choices $toggled}
                }
            }
            foreach toggled $choices {
                set after $start
                foreach pin $toggled {dict set after $pin [expr {!$value}]}
                if {[llength $evaluation] && $phase eq $open_phase} {
                    if {$value || [arcs::value $function $after]} continue
                }
                set edge [expr {$value ? "fall" : "rise"}]
                lappend runs [dict create cell $cell phase $phase value $value start $start toggled $toggled \
                    case q${value}_[join $toggled ""]_$edge]
            }
        }
    }
    return $runs
}

# Input waveforms and times of one run: the state set with quick edges, the
# held-phase edge at the cell's CLK slew, and the data toggle after it
proc retention::stimulus {run slew vdd} {
    variable step
    variable toggle_gap
    variable judge_delay
    variable run_length
    set quick $char::quick_slew
    set ramp [char::ramp $slew]

    set clock [list [list $step 1 $quick]]
    set edge_start [expr {2 * $step}]
    if {[dict get $run phase] eq "clk_high"} {
        lappend clock [list [expr {2 * $step}] 0 $quick]
        set edge_start [expr {3 * $step}]
    }
    set edge [expr {$edge_start + $ramp / 2.0}]
    lappend clock [list $edge [expr {[dict get $run phase] eq "clk_high"}] $slew]

    set toggle [expr {$edge + $ramp / 2.0 + $toggle_gap}]
    set toggle_middle [expr {$toggle + [char::ramp $quick] / 2.0}]
    set waves [dict create CLK [char::pwl 0 $clock $vdd]]
    dict for {pin level} [dict get $run start] {
        set edges {}
        if {$pin in [dict get $run toggled]} {
            lappend edges [list $toggle_middle [expr {!$level}] $quick]
        }
        dict set waves $pin [char::pwl $level $edges $vdd]
    }
    return [dict create waves $waves edge $edge toggle $toggle judge [expr {$toggle_middle + $judge_delay}] \
        stop [expr {$edge + $run_length}]]
}

#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

# Lines {node time_ns state} of one run from its waveforms, a dict by name
# holding Q, CLK and every node and pin that the conditions read. A node is
# judged when its conditions hold at the judgement time; it fails 30 % of
# VDD from the rail nearer its level then, and Q fails when it crosses VDD/2
# away from its level before the toggle. Times run from the middle of the
# clock edge to the first failure, node or Q.
proc retention::judge {waves nodes run times vdd} {
    variable move
    foreach name {Q CLK} {
        if {![dict exists $waves $name]} {error "retention: no waveform of $name"}
    }
    set edge  [dict get $times edge]
    set stop  [dict get $times stop]
    set judge [dict get $times judge]
    set half  [expr {$vdd / 2.0}]
    set label "[dict get $run cell] [dict get $run phase] [dict get $run case]"
    set last [lindex [dict get $waves Q] 0 end]
    if {$last < $stop * 0.999} {
        error "retention: $label: the run ends at $last s, before $stop s"
    }

    # Output before the toggle
    set q_level [expr {[measure::value_at [dict get $waves Q] [dict get $times toggle]] > $half}]
    if {$q_level != [dict get $run value]} {
        error "retention: $label: Q is $q_level before the toggle, not the stored [dict get $run value]"
    }
    set found [measure::crossings [dict get $waves Q] $half [expr {$q_level ? "fall" : "rise"}] [dict get $times toggle]]
    set q_fails [expr {[llength $found] ? [lindex $found 0] : Inf}]

    set clock_level [expr {[measure::value_at [dict get $waves CLK] $judge] > $half}]
    if {$clock_level != ([dict get $run phase] eq "clk_high")} {
        error "retention: $label: CLK is $clock_level at the judgement time"
    }

    # Listed nodes whose conditions hold
    set lines {}
    foreach node $nodes {
        if {[dict get $node phase] ne [dict get $run phase]} continue
        set name [dict get $node node]
        set levels [dict create]
        foreach condition [dict get $node conditions] {
            foreach reads [names [lindex $condition 0]] {
                if {![dict exists $waves $reads]} {error "retention: no waveform of $reads"}
                dict set levels $reads [expr {[measure::value_at [dict get $waves $reads] $judge] > $half}]
            }
        }
        set judged 1
        foreach condition [dict get $node conditions] {
            lassign $condition expression level
            if {[holds $expression $levels] != $level} {set judged 0}
        }
        if {!$judged} continue

        if {![dict exists $waves $name]} {error "retention: no waveform of $name"}
        set wave [dict get $waves $name]
        set high [expr {[measure::value_at $wave $judge] > $half}]
        set limit [expr {$high ? (1.0 - $move) * $vdd : $move * $vdd}]
        set beyond [expr {$high ? [measure::value_at $wave $edge] <= $limit : [measure::value_at $wave $edge] >= $limit}]
        if {$beyond} {
            error "retention: $label: $name is already [expr {round($move * 100)}] % of VDD from its rail at the middle of the clock edge"
        }
        set found [measure::crossings $wave $limit [expr {$high ? "fall" : "rise"}] $edge]
        set node_fails [expr {[llength $found] ? [lindex $found 0] : Inf}]
        lappend lines [outcome $name $node_fails $q_fails $edge $stop]
    }
    lappend lines [outcome Q Inf $q_fails $edge $stop]
    return $lines
}

# Line of a node from its failure and that of Q; a failure after the end of
# the cell's own run, while another cell runs on, does not count
proc retention::outcome {name node_fails q_fails edge stop} {
    if {$node_fails > $stop} {set node_fails Inf}
    if {$q_fails > $stop} {set q_fails Inf}
    if {$node_fails == Inf && $q_fails == Inf} {
        return [list $name [expr {($stop - $edge) * 1e9}] held]
    }
    if {$node_fails <= $q_fails} {
        return [list $name [expr {($node_fails - $edge) * 1e9}] moved]
    }
    return [list $name [expr {($q_fails - $edge) * 1e9}] wrong_q]
}

# Least time of result lines, as {line time}
proc retention::worst {lines} {
    set pairs {}
    foreach line $lines {
        lappend pairs [list $line [lindex $line 7]]
    }
    return [measure::worst $pairs min]
}

proc retention::min_clock_mhz {time_ns} {
    if {![string is double -strict $time_ns] || [regexp -nocase {nan|inf} $time_ns] || $time_ns <= 0} {
        error "retention: a retention time of $time_ns ns gives no clock frequency"
    }
    return [expr {1e3 / (2.0 * $time_ns)}]
}

#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

proc retention::subcircuits {netlist} {
    if {![file exists $netlist]} {
        error "retention: no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return [lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {set name}]
}

# Top-level node of a cell's pin, and the probe of a pin or inner node
proc retention::pin_node {index pin} {
    switch -- $pin {
        VPWR - VPB {return vpwr}
        VGND - VNB {return vgnd}
    }
    return c${index}_[string tolower $pin]
}

proc retention::probe {index ports name} {
    if {$name in $ports} {
        return "v([pin_node $index $name])"
    }
    return "v(xc$index.[string tolower $name])"
}

# Deck of every cell, each with its own sources and load
proc retention::deck {settings cells} {
    variable load
    set lines [list "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0"]
    set index 0
    foreach cell $cells {
        incr index
        set ports [char::ports [dict get $settings netlist] $cell]
        foreach pin [dict get $arcs::cells $cell inputs] {
            lappend lines "v[pin_node $index $pin] [pin_node $index $pin] 0 pwl(0 0 1 0)"
        }
        lappend lines "cload$index [pin_node $index Q] 0 $load"
        lappend lines "xc$index [lmap port $ports {pin_node $index $port}] $cell"
    }
    return [bench::deck $settings "retention of [join $cells {, }]" $lines]
}

# Run each transient: the i-th run of every cell at once, the other cells
# with their inputs held low. Returns result lines and the count of runs.
proc retention::simulate {settings cells nodes_of slew_of {only {}}} {
    variable max_step
    set vdd [dict get $settings vdd]
    set folder [file join [dict get $settings dir] ngspice]
    set session [ngspice::start $folder [deck $settings $cells]]
    set results {}
    set count 0
    try {
        set schedule [dict create]
        set most 0
        foreach cell $cells {
            set runs [runs $cell [dict get $nodes_of $cell]]
            if {[llength $only]} {
                set runs [lmap run $runs {
                    if {[list [dict get $run cell] [dict get $run phase] [dict get $run case]] ni $only} continue
                    set run
                }]
            }
            dict set schedule $cell $runs
            set most [expr {max($most, [llength $runs])}]
        }

        for {set number 0} {$number < $most} {incr number} {
            set commands {}
            set probes {}
            set stop 0
            set active {}
            set index 0
            foreach cell $cells {
                incr index
                set inputs [dict get $arcs::cells $cell inputs]
                set run [lindex [dict get $schedule $cell] $number]
                if {$run eq ""} {
                    foreach pin $inputs {
                        lappend commands "alter @v[pin_node $index $pin]\[pwl\] = \[ 0 0 1 0 \]"
                    }
                    continue
                }
                set stimulus [stimulus $run [dict get $slew_of $cell] $vdd]
                foreach pin $inputs {
                    lappend commands "alter @v[pin_node $index $pin]\[pwl\] = \[ [dict get $stimulus waves $pin] \]"
                }
                set stop [expr {max($stop, [dict get $stimulus stop])}]
                set ports [char::ports [dict get $settings netlist] $cell]
                set wanted [list Q CLK]
                foreach node [dict get $nodes_of $cell] {
                    lappend wanted [dict get $node node]
                    foreach condition [dict get $node conditions] {
                        lappend wanted {*}[names [lindex $condition 0]]
                    }
                }
                set columns {}
                foreach name [lsort -unique $wanted] {
                    dict set columns $name [llength $probes]
                    lappend probes [probe $index $ports $name]
                }
                lappend active [list $cell $run $stimulus $columns]
            }
            if {![llength $active]} continue

            set file [file join $folder wave.txt]
            file delete $file
            lappend commands "tran 1p $stop 0 $max_step" "wrdata wave.txt [join $probes]" "destroy all"
            ngspice::command $session [join $commands \n]
            incr count
            set table [ngspice::read_table $file [llength $probes]]
            set times [lindex $table 0]

            foreach entry $active {
                lassign $entry cell run stimulus columns
                set waves [dict create]
                dict for {name column} $columns {
                    dict set waves $name [list $times [lindex $table [expr {$column + 1}]]]
                }
                foreach line [judge $waves [dict get $nodes_of $cell] $run $stimulus $vdd] {
                    lassign $line node time state
                    lappend results [list retention $cell [dict get $settings corner] [dict get $settings temp] \
                        [dict get $run phase] [dict get $run case] $node [format %.2f $time] $state]
                }
            }
        }
    } finally {
        ngspice::stop $session
    }
    return [list $results $count]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# Result lines and run notes of results files. A line that is neither a
# note nor a result is an error.
# Words of one result line, checked
proc retention::parse_line {path line} {
    set words [regexp -all -inline {\S+} $line]
    lassign $words word cell corner temp phase case node time state
    if {[llength $words] != 9 || $word ne "retention" || $phase ni {clk_low clk_high}
            || $state ni {moved wrong_q held} || ![string is double -strict $temp]
            || ![string is double -strict $time] || [regexp -nocase {nan|inf} $time] || $time <= 0} {
        error "retention: $path: cannot read the line \"$line\""
    }
    return $words
}

proc retention::read_results {paths} {
    set lines {}
    set notes {}
    foreach path $paths {
        if {![file exists $path]} {error "retention: no results file $path"}
        set channel [open $path]
        set text [read $channel]
        close $channel
        set count 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[string index $line 0] eq "#"} {
                lappend notes [string trim [string range $line 1 end]]
                continue
            }
            lappend lines [parse_line $path $line]
            incr count
        }
        if {!$count} {error "retention: $path holds no result"}
    }
    return [list $lines $notes]
}

# Result lines of a committed report: those that start with the word
# retention; every other line is prose or a table
proc retention::report_lines {report} {
    if {![file exists $report]} {error "retention: no report $report"}
    set channel [open $report]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^retention\s} $line]} {
            lappend lines [parse_line $report $line]
        }
    }
    if {![llength $lines]} {error "retention: $report holds no result line"}
    return $lines
}

# Lowest clock frequency, in MHz, at which every node of a report holds
proc retention::lowest_clock {report} {
    return [min_clock_mhz [lindex [worst [report_lines $report]] 1]]
}

# Longest held phase of the library in s: half a period at the lowest clock
# of a report
proc retention::held_phase {report} {
    variable rated_mhz
    return [expr {0.5e-6 / min([lowest_clock $report], $rated_mhz)}]
}

# Description of a time that moved by more than the tolerance or changed
# its state, or ""
proc retention::time_moved {committed later} {
    variable tolerance
    lassign $committed old old_state
    lassign $later new new_state
    if {abs($new - $old) > $tolerance * $old || $new_state ne $old_state} {
        return "$new ns $new_state against $old ns $old_state"
    }
    return ""
}

# Later runs against a committed report: the same lines, with times within
# the tolerance and the same state
proc retention::compare {report paths} {
    variable tolerance
    set committed [dict create]
    set wanted {}
    if {[lindex $paths 0] eq "-cells"} {
        set wanted [lindex $paths 1]
        set paths [lrange $paths 2 end]
    }
    foreach line [report_lines $report] {
        if {[llength $wanted] && [lindex $line 1] ni $wanted} continue
        dict set committed [lrange $line 1 6] [lrange $line 7 8]
    }
    if {![dict size $committed]} {
        error "retention: $report holds no result of $wanted"
    }
    lassign [read_results $paths] lines
    set later [dict create]
    foreach line $lines {
        set key [lrange $line 1 6]
        if {[dict exists $later $key]} {error "retention: the runs give [join $key] twice"}
        dict set later $key [lrange $line 7 8]
    }
    set problems [bench::differences $committed $later $report retention::time_moved]
    if {[llength $problems]} {
        error "retention: the report is stale or the run is short:\n[join $problems \n]"
    }
    puts "retention: [dict size $later] results agree with $report within [expr {$tolerance * 100}] %"
}

proc retention::report {paths target} {
    variable run_length
    lassign [read_results $paths] lines notes
    set points {}
    foreach line $lines {
        dict set points "[lindex $line 2] [expr {double([lindex $line 3])}]" 1
    }
    foreach needed {tt ss ff} {
        if {![dict exists $points "$needed 125.0"]} {
            error "retention: the results hold no run of $needed at 125 C"
        }
    }

    set text [list "Generated by benches/retention.tcl (make $target) from [join $paths {, }]." ""]
    lappend text "Each line is one dynamic node, or Q, in one run with CLK stopped for [format %g [expr {$run_length * 1e6}]] us." \
        "A time marked held is a lower bound: nothing failed before the run ended." ""
    foreach note $notes {lappend text "Run: $note"}

    lappend text "" "Worst node of each cell at each point" ""
    set header [format "%-24s %-6s %-5s %-8s %-14s %-6s %9s %-8s %9s" \
        Cell Corner Temp Phase Case Node "Time (ns)" State "Min (MHz)"]
    lappend text $header [string repeat - [string length $header]]
    set cells [lsort -unique [lmap line $lines {lindex $line 1}]]
    foreach cell $cells {
        foreach point [lsort [dict keys $points]] {
            lassign $point corner temp
            set own [lmap line $lines {
                if {[lindex $line 1] ne $cell || [lindex $line 2] ne $corner || double([lindex $line 3]) != $temp} continue
                set line
            }]
            if {![llength $own]} continue
            lassign [lindex [worst $own] 0] - - - point_temp phase case node time state
            lappend text [format "%-24s %-6s %-5s %-8s %-14s %-6s %9.2f %-8s %9.3f" \
                $cell $corner $point_temp $phase $case $node $time $state [min_clock_mhz $time]]
        }
    }

    lappend text "" "Worst over the cells at each point" ""
    foreach point [lsort [dict keys $points]] {
        lassign $point corner temp
        set own [lmap line $lines {
            if {[lindex $line 2] ne $corner || double([lindex $line 3]) != $temp} continue
            set line
        }]
        lassign [lindex [worst $own] 0] - cell - point_temp phase case node time state
        set bound [expr {$state eq "held" ? " (at most, every node held)" : ""}]
        lappend text [format "%-6s %-5s min_clock_mhz %.3f%s, %s %s %s %s" \
            $corner $point_temp [min_clock_mhz $time] $bound $cell $phase $case $node]
    }

    lappend text "" "Every line" ""
    foreach line $lines {lappend text [join $line " "]}
    return [join $text \n]\n
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc retention::main {arguments} {
    variable liberty
    if {[lindex $arguments 0] eq "-held-phase"} {
        if {[llength $arguments] != 2} {error "retention: -held-phase needs one report"}
        puts [format %.6g [expr {[held_phase [lindex $arguments 1]] * 1e9}]]
        return
    }
    if {[lindex $arguments 0] eq "-compare"} {
        compare [lindex $arguments 1] [lrange $arguments 2 end]
        return
    }
    if {[lindex $arguments 0] eq "-report"} {
        if {[llength $arguments] < 3} {error "retention: -report needs an output and results files"}
        set text [report [lrange $arguments 2 end] retention]
        file mkdir [file dirname [lindex $arguments 1]]
        set channel [open [lindex $arguments 1] w]
        puts -nonewline $channel $text
        close $channel
        return
    }

    # Own options, then the shared run settings
    set passed {}
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-liberty"} {
            set arguments [lassign $arguments liberty]
            set liberty [list $liberty]
        } elseif {[string match -* $word]} {
            set arguments [lassign $arguments value]
            lappend passed $word $value
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} {error "retention: no cell given"}
        set cells [subcircuits $::env(SIGNOFF_NETLIST)]
    }
    set settings [bench::settings $passed $cells]
    set present [subcircuits [dict get $settings netlist]]
    foreach cell $cells {
        if {$cell ni $present} {error "retention: the netlist holds no $cell"}
    }

    set nodes_of [dict create]
    set slew_of [dict create]
    foreach cell $cells {
        dict set nodes_of $cell [dynamic_nodes [file join $bench::root cells $cell $cell.spice]]
        dict set slew_of $cell [expr {[clock_slew $liberty $cell] * 1e-9}]
    }

    set start [clock milliseconds]
    lassign [simulate $settings $cells $nodes_of $slew_of] lines count
    set seconds [expr {([clock milliseconds] - $start) / 1000}]

    set path [file join [dict get $settings dir] results.txt]
    set channel [open $path w]
    puts $channel "# [dict get $settings corner] at [dict get $settings temp] C, $count transients, $seconds s"
    foreach line $lines {puts $channel [join $line " "]}
    close $channel

    lassign [worst $lines] least time
    bench::figure min_clock_mhz [min_clock_mhz $time]
    foreach cell $cells {
        set own [lmap line $lines {if {[lindex $line 1] ne $cell} continue; set line}]
        if {![llength $own]} {error "retention: no result for $cell"}
        regsub {^tspc_hs__} $cell "" short
        bench::figure ${short}_min_clock_mhz [min_clock_mhz [lindex [worst $own] 1]]
    }
    puts stderr "retention: [dict get $settings corner] at [dict get $settings temp] C,\
        $count transients in $seconds s, worst [lrange $least 1 end]"
}

if {[info exists argv0] && [file normalize $argv0] eq $retention::self} {
    if {[catch {retention::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
