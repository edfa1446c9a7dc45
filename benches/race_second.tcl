#------------------------------------------------------------------------------
# race_second.tcl
# Flip-flop clock race from currents at held CLK levels
#------------------------------------------------------------------------------

# tclsh benches/race_second.tcl -corner ff -temp 125 -dir FOLDER [-polarity 1|0]
#     [-netlist PATTERN]

source [file join [file dirname [file normalize [info script]]] clock_race.tcl]

namespace eval second {
    variable cell  tspc_hs__dff_1
    variable nodes {x1 y1 x2 y2}

    # Input node of each stage; din is static while CLK falls
    variable inputs {x1 din y1 x1 x2 y1 y2 x2}

    # Levels before the falling edge, as fractions of VDD. Polarity 1 holds
    # Q = 1 and had D fall while CLK was high; polarity 0 the opposite. The
    # switching nodes carry the new data from the opening p-latch up to the
    # storage node of the closing n-latch.
    variable starts {
        1 {d 0 x1 0 y1 0 x2 1 y2 0}
        0 {d 1 x1 0 y1 1 x2 0 y2 1}
    }
    variable switching {
        1 {y1}
        0 {x1 y1 x2}
    }

    # Table grids. Node levels run a little past the rails, where coupling
    # can push a floating node; finer grids moved the result by under 1 %.
    variable clock_levels 27
    variable node_levels  32
    variable margin       0.15

    # AC frequency of the capacitance runs
    variable frequency 1e6

    # Time steps, fine through the edge and 1 ns after it
    variable fine   1e-12
    variable coarse 10e-12
    variable after  1e-9

    # Held phase after the edge's 50 % point, set as the bench sets it from
    # the retention report
    variable held 50e-9

    # Largest ratio either way between this figure and the bench's. The
    # model holds each phase's capacitances constant and leaves coupling
    # out of the edge. At ff and 125 C it came within 18 % of the bench on
    # both polarities, and other bias points for its capacitances moved it
    # by under 10 %. A factor of 2, a slew taken as the full ramp (1.67
    # times) and the other polarity's margin (1.8 to 2.1 times) lie outside.
    variable tolerance 0.3

    variable self [file normalize [info script]]
}

#------------------------------------------------------------------------------
# Circuit
#------------------------------------------------------------------------------

# The flip-flop's subcircuit, renamed, with the chained nodes as extra ports
proc second::netlist {path} {
    variable cell
    variable nodes
    if {![file exists $path]} {
        error "race_second: no netlist $path"
    }
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    if {![regexp -nocase -indices -line "^\\.subckt\\s+$cell\\s.*$" $text found]} {
        error "race_second: $path holds no subcircuit $cell"
    }
    set rest [string range $text [lindex $found 0] end]
    if {![regexp -nocase -indices -line {^\.ends\M.*$} $rest ending]} {
        error "race_second: the subcircuit $cell of $path has no end"
    }
    set lines [split [string range $rest 0 [lindex $ending 0]-1] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach node $nodes {
        if {![regexp "\\s${node}(\\s|\$)" $body]} {
            error "race_second: the netlist of $cell has no node $node"
        }
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    return [list [join [list ".subckt race_dff $ports $nodes" $body ".ends race_dff"] \n] $ports]
}

# Deck with CLK, D and every chained node driven by its own source
proc second::deck {settings body ports vdd} {
    variable nodes
    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend connections vpwr}
            VGND - VNB {lappend connections 0}
            D - CLK - Q {lappend connections [string tolower $port]}
            default {error "race_second: unknown port $port"}
        }
    }
    set lines [list "* race_second: stage currents of $second::cell at held CLK levels" \
        ".include \"[dict get $settings header]\"" $body \
        "vvpwr vpwr 0 $vdd" "vclk clk 0 dc 0 ac 0" "vd d 0 dc 0"]
    foreach node $nodes {
        lappend lines "v$node $node 0 dc 0 ac 0"
    }
    lappend lines "xdut $connections $nodes race_dff" ".end"
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# Stage currents
#------------------------------------------------------------------------------

proc second::grid {vdd} {
    variable node_levels
    variable margin
    set low [expr {-$margin}]
    return [list $low [expr {($vdd + 2.0 * $margin) / ($node_levels - 1)}]]
}

# One DC sweep of an inner and an outer node; returns the probes' columns,
# the inner node's level running fastest
proc second::sweep {session inner outer probes vdd} {
    variable node_levels
    lassign [grid $vdd] low step
    set high [expr {$low + ($node_levels - 1 + 0.25) * $step}]
    set file [file join [dict get $session folder] sweep.txt]
    file delete $file
    ngspice::command $session [join [list \
        "dc v$inner $low $high $step v$outer $low $high $step" \
        "wrdata sweep.txt [join $probes]" "destroy all"] \n]
    set columns [ngspice::read_table $file [llength $probes]]
    if {[llength [lindex $columns 0]] != $node_levels * $node_levels} {
        error "race_second: the sweep of $inner and $outer has [llength [lindex $columns 0]] points"
    }
    return [lrange $columns 1 end]
}

# A column with the inner node fastest, reordered with the outer node fastest
proc second::transpose {column} {
    variable node_levels
    set reordered {}
    for {set fast 0} {$fast < $node_levels} {incr fast} {
        for {set slow 0} {$slow < $node_levels} {incr slow} {
            lappend reordered [lindex $column [expr {$slow * $node_levels + $fast}]]
        }
    }
    return $reordered
}

# Current that each stage drives into its node, by CLK level, then input
# level, then the node's own level, with every chained node held by its
# source. The stages' inner stack nodes settle with each point. D reaches
# only the x1 stage, through din, so x1 has a table for each D level and
# the other stages serve both polarities. Also returns the DC level of Q
# along y2 with CLK low.
proc second::tables {session vdd} {
    variable nodes
    variable clock_levels
    variable node_levels
    set tables [dict create x1_0 {} x1_1 {} y1 {} x2 {} y2 {}]
    set resting {}
    foreach node $nodes {
        lappend resting "alter v$node dc = 0"
    }
    for {set level 0} {$level < $clock_levels} {incr level} {
        set clock [expr {$vdd * $level / ($clock_levels - 1)}]
        ngspice::command $session [join [list "alter vclk dc = $clock" {*}$resting] \n]

        # x1 sees only din, so its rows along y1 are alike
        foreach d {0 1} {
            ngspice::command $session "alter vd dc = [expr {$d * $vdd}]"
            lassign [sweep $session x1 y1 {i(vx1) i(vy1)} $vdd] x1_by_y1 y1_by_x1
            dict lappend tables x1_$d $x1_by_y1
        }
        lassign [sweep $session x2 y1 {i(vx2)} $vdd] x2_by_y1
        lassign [sweep $session y2 x2 {i(vy2) v(q)} $vdd] y2_by_x2 q_by_x2
        ngspice::command $session [join $resting \n]

        dict lappend tables y1 [transpose $y1_by_x1]
        dict lappend tables x2 $x2_by_y1
        dict lappend tables y2 $y2_by_x2
        if {$level == 0} {
            set q_levels [lrange $q_by_x2 0 [expr {$node_levels - 1}]]
        }
    }
    return [list $tables $q_levels]
}

# Level of y2 at which Q crosses VDD/2
proc second::threshold {q_levels vdd} {
    lassign [grid $vdd] low step
    set levels {}
    for {set index 0} {$index < [llength $q_levels]} {incr index} {
        lappend levels [expr {$low + $index * $step}]
    }
    return [measure::last_crossing [list $levels $q_levels] [expr {0.5 * $vdd}] fall]
}

#------------------------------------------------------------------------------
# Capacitances
#------------------------------------------------------------------------------

# Capacitance matrix of the chained nodes at one bias, from the imaginary
# part of each source's current with a unit AC drive on one node at a time.
# Wiring and device capacitances of the extracted netlist both count.
proc second::capacitances {session vdd clock levels} {
    variable nodes
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set commands [list "alter vclk dc = $clock"]
    dict for {node level} $levels {
        lappend commands "alter v$node dc = $level"
    }
    ngspice::command $session [join $commands \n]
    set matrix [dict create]
    set file [file join [dict get $session folder] ac.txt]
    foreach driven $nodes {
        file delete $file
        ngspice::command $session [join [list "alter @v$driven\[acmag\] = 1" \
            "ac lin 1 $frequency $frequency" \
            "wrdata ac.txt [join [lmap node $nodes {string cat i(v $node )}]]" \
            "alter @v$driven\[acmag\] = 0" "destroy all"] \n]
        if {![file exists $file]} {
            error "race_second: the AC run of $driven wrote nothing"
        }
        set channel [open $file]
        set words [regexp -all -inline {\S+} [read $channel]]
        close $channel
        if {[llength $words] != 1 + 2 * [llength $nodes]} {
            error "race_second: the AC run of $driven wrote [llength $words] numbers"
        }
        foreach node $nodes index [lsearch -all $nodes *] {
            set imaginary [lindex $words [expr {2 + 2 * $index}]]
            if {![string is double -strict $imaginary]} {
                error "race_second: the AC run of $driven wrote '$imaginary'"
            }
            dict set matrix $node $driven [expr {-$imaginary / $omega}]
        }
    }
    return $matrix
}

# Capacitances of the two phases. Through the edge each node keeps only its
# own capacitance, the mean over CLK levels across the swing with the
# switching nodes halfway. The charges coupled into the storage node from
# CLK and the switching nodes, and the charge that it gives to its inner
# stack node, are left out: with a 0.02 ns edge, where the foot is off
# before the new data arrives, they moved the storage node of the extracted
# flip-flop at ff and 125 C by -0.006 V (x2, polarity 1) and +0.07 V (y2,
# polarity 0). In the held phase, with CLK low, the full matrix counts,
# because y2 moving drags x2 along through their coupling and so slows
# itself. It is taken with the switching nodes at their new levels and y2
# halfway to the level at which Q turns.
proc second::phase_capacitances {session vdd polarity threshold} {
    variable starts
    variable switching
    variable nodes
    set start [dict get $starts $polarity]
    set moving [dict get $switching $polarity]
    ngspice::command $session "alter vd dc = [expr {[dict get $start d] * $vdd}]"

    set levels [dict create]
    foreach node $nodes {
        dict set levels $node [expr {$node in $moving ? 0.5 * $vdd : [dict get $start $node] * $vdd}]
    }
    set edge [dict create]
    set fractions {0 0.25 0.5 0.75 1}
    foreach fraction $fractions {
        set matrix [capacitances $session $vdd [expr {$fraction * $vdd}] $levels]
        foreach node $nodes {
            set sum [expr {[dict exists $edge $node] ? [dict get $edge $node] : 0.0}]
            dict set edge $node [expr {$sum + [dict get $matrix $node $node] / [llength $fractions]}]
        }
    }

    foreach node $nodes {
        set level [dict get $start $node]
        if {$node in $moving} {set level [expr {1 - $level}]}
        dict set levels $node [expr {$level * $vdd}]
    }
    dict set levels y2 [expr {0.5 * ([dict get $start y2] * $vdd + $threshold)}]
    return [list $edge [capacitances $session $vdd 0.0 $levels]]
}

#------------------------------------------------------------------------------
# Integration
#------------------------------------------------------------------------------

# Current of a stage and its slope against its own node's level, by
# trilinear interpolation of its table
proc second::current {table vdd clock input own} {
    variable clock_levels
    variable node_levels
    lassign [grid $vdd] low step
    lassign [cell_of $clock 0.0 [expr {$vdd / ($clock_levels - 1)}] $clock_levels] c c_fraction
    lassign [cell_of $input $low $step $node_levels] i i_fraction
    lassign [cell_of $own $low $step $node_levels] o o_fraction
    set value 0.0
    set slope 0.0
    foreach dc {0 1} wc [list [expr {1 - $c_fraction}] $c_fraction] {
        set rows [lindex $table [expr {$c + $dc}]]
        foreach di {0 1} wi [list [expr {1 - $i_fraction}] $i_fraction] {
            set base [expr {($i + $di) * $node_levels + $o}]
            set lower [lindex $rows $base]
            set upper [lindex $rows [expr {$base + 1}]]
            set weight [expr {$wc * $wi}]
            set value [expr {$value + $weight * ($lower + $o_fraction * ($upper - $lower))}]
            set slope [expr {$slope + $weight * ($upper - $lower) / $step}]
        }
    }
    return [list $value $slope]
}

# Grid cell and fraction of a level; a level off the grid takes its edge
proc second::cell_of {level low step count} {
    set position [expr {min(max(($level - $low) / $step, 0.0), $count - 1.000001)}]
    set index [expr {int($position)}]
    return [list $index [expr {$position - $index}]]
}

# Solution of a small dense system by Gaussian elimination
proc second::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "race_second: singular system"
        }
        if {$pivot != $column} {
            set saved [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $saved
            set saved [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $saved
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Whether Q holds through a falling CLK ramp of a 20-80 % slew in ns and the
# held phase after its 50 % point. Each step solves (C / dt - G) dV = I,
# with G the slopes of the stage currents against their own nodes.
proc second::holds {model slew} {
    variable nodes
    variable inputs
    variable starts
    variable fine
    variable coarse
    variable after
    variable held
    set vdd [dict get $model vdd]
    set polarity [dict get $model polarity]
    set tables [dict get $model tables]
    set threshold [dict get $model threshold]
    lassign [dict get $model capacitances] edge_matrix held_matrix

    set ramp [expr {$slew * 1e-9 / 0.6}]
    set end [expr {$ramp / 2.0 + $held}]
    set levels [dict create din [expr {(1 - [dict get $starts $polarity d]) * $vdd}]]
    foreach node $nodes {
        dict set levels $node [expr {[dict get $starts $polarity $node] * $vdd}]
    }

    set time 0.0
    set most [expr {int(($ramp + $after) / $fine + $end / $coarse) + 2}]
    for {set count 0} {$time < $end} {incr count} {
        if {$count > $most} {
            error "race_second: the integration did not end in $most steps"
        }
        set step [expr {$time < $ramp + $after ? $fine : $coarse}]
        set edge [expr {$time < $ramp}]
        set clock [expr {$edge ? $vdd * (1.0 - $time / $ramp) : 0.0}]

        set system {}
        set right {}
        foreach node $nodes {
            lassign [current [dict get $tables $node] $vdd $clock \
                [dict get $levels [dict get $inputs $node]] [dict get $levels $node]] value slope
            set row {}
            foreach other $nodes {
                if {$edge} {
                    set capacitance [expr {$other eq $node ? [dict get $edge_matrix $node] : 0.0}]
                } else {
                    set capacitance [dict get $held_matrix $node $other]
                }
                set entry [expr {$capacitance / $step}]
                if {$other eq $node} {set entry [expr {$entry - $slope}]}
                lappend row $entry
            }
            lappend system $row
            lappend right $value
        }
        foreach node $nodes change [solve $system $right] {
            dict set levels $node [expr {[dict get $levels $node] + $change}]
        }
        set time [expr {$time + $step}]

        set y2 [dict get $levels y2]
        if {$polarity ? $y2 >= $threshold : $y2 <= $threshold} {
            return 0
        }
    }
    return 1
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# Tables, capacitances and threshold of each polarity at one point, as a
# dict by polarity
proc second::models {arguments polarities} {
    variable cell
    variable starts
    set settings [bench::settings $arguments [list $cell]]
    set vdd [dict get $settings vdd]
    lassign [netlist [dict get $settings netlist]] body ports
    set session [ngspice::start [dict get $settings dir] [deck $settings $body $ports $vdd]]
    set models [dict create]
    try {
        lassign [tables $session $vdd] tables q_levels
        set threshold [threshold $q_levels $vdd]
        foreach polarity $polarities {
            set own [dict remove $tables x1_0 x1_1]
            dict set own x1 [dict get $tables x1_[dict get $starts $polarity d]]
            dict set models $polarity [dict create vdd $vdd polarity $polarity tables $own \
                capacitances [phase_capacitances $session $vdd $polarity $threshold] threshold $threshold]
        }
    } finally {
        ngspice::stop $session
    }
    return $models
}

# Largest slew at which the model holds, searched as the bench searches
proc second::predict {model} {
    return [race::search [list second::holds $model]]
}

# Whether a second figure and a bench figure, each {slew state}, agree
# within the tolerance either way. Only two raced figures can be compared.
proc second::agrees {bench second} {
    variable tolerance
    lassign $bench bench_slew bench_state
    lassign $second second_slew second_state
    foreach slew [list $bench_slew $second_slew] {
        if {![string is double -strict $slew] || $slew <= 0} {
            error "race_second: $slew is not a slew"
        }
    }
    if {$bench_state ne "raced" || $second_state ne "raced"} {
        error "race_second: only raced figures can be compared, not $bench_state and $second_state"
    }
    set ratio [expr {double($second_slew) / $bench_slew}]
    return [expr {$ratio <= 1.0 + $tolerance && $ratio >= 1.0 / (1.0 + $tolerance)}]
}

proc second::main {arguments} {
    set polarity 1
    set rest {}
    foreach {word value} $arguments {
        if {$word eq "-polarity"} {
            if {$value ni {0 1}} {error "race_second: polarity must be 1 or 0, not $value"}
            set polarity $value
        } else {
            lappend rest $word $value
        }
    }
    set start [clock milliseconds]
    set second::held [retention::held_phase $race::retention_report]
    set model [dict get [models $rest $polarity] $polarity]
    lassign [dict get $model capacitances] edge held
    foreach node $second::nodes {
        puts [format "race_second: C(%s) %.3f fF through the edge, %.3f fF held" $node \
            [expr {[dict get $edge $node] * 1e15}] [expr {[dict get $held $node $node] * 1e15}]]
    }
    puts [format "race_second: Q crosses VDD/2 at y2 = %.3f V" [dict get $model threshold]]
    lassign [predict $model] slew state
    puts [format "second_slew_ns = %s" [race::rounded $slew]]
    puts "race_second: polarity $polarity, state $state, [expr {([clock milliseconds] - $start) / 1000}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq $second::self} {
    if {[catch {second::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
