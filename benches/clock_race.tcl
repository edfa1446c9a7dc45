#------------------------------------------------------------------------------
# clock_race.tcl
# Largest CLK slew at which latches still hold
#------------------------------------------------------------------------------

# tclsh benches/clock_race.tcl -corner ff -temp 125 -dir FOLDER [-netlist PATTERN]
#     [-retention REPORT] [-cells LIST]
# tclsh benches/clock_race.tcl -report reports/clock_race.txt RESULTS ...
# tclsh benches/clock_race.tcl -compare reports/clock_race.txt [-cells LIST] RESULTS ...
# Under signoff the run settings come from its environment.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] retention.tcl]

namespace eval race {
    variable cells {tspc_hs__platch_1 tspc_hs__nlatch_1 tspc_hs__dff_1 tspc_hs__nand2_nlatch_1
                    tspc_hs__dff_2 tspc_hs__dff_4 tspc_hs__dffr_1}
    variable configurations {pair_pn pair_np dff nand2 dff2 dff4 dffr}

    # Cells of each configuration. A run takes the configurations whose
    # cells are all in its netlist, so each sign-off configuration benches
    # the cells of its own [[bench]] entry.
    variable members {
        pair_pn {tspc_hs__platch_1 tspc_hs__nlatch_1}
        pair_np {tspc_hs__platch_1 tspc_hs__nlatch_1}
        dff     {tspc_hs__dff_1}
        nand2   {tspc_hs__nand2_nlatch_1}
        dff2    {tspc_hs__dff_2}
        dff4    {tspc_hs__dff_4}
        dffr    {tspc_hs__dffr_1}
    }

    # Flip-flops of the dff stimulus, and the pins that they hold
    variable flops {
        dff  {cell tspc_hs__dff_1  tied {}}
        dff2 {cell tspc_hs__dff_2  tied {}}
        dff4 {cell tspc_hs__dff_4  tied {}}
        dffr {cell tspc_hs__dffr_1 tied {RESET_B vpwr}}
    }

    # Slew search in ns
    variable lowest     0.02
    variable highest    3.0
    variable resolution 0.001
    variable most_steps 12

    # Held phase after the racing edge, the library's longest, which a run
    # sets from the retention report
    variable held 50e-9
    variable retention_report [file join $bench::root reports retention.txt]

    # Stimulus. short_low is the time that CLK rests low between its ramps
    # before the rising edge of nand2_short.
    variable load      4e-15
    variable data_slew 0.02
    variable lead      1e-9
    variable settle    2e-9
    variable short_low 1e-9
    variable max_step  50e-12

    # Points that every report covers, and the largest move between runs
    variable corners      {tt ss ff}
    variable temperatures {-40 125}
    variable tolerance    0.002

    variable self [file normalize [info script]]
}

#------------------------------------------------------------------------------
# Circuits
#------------------------------------------------------------------------------

# Instance line of a cell, its ports connected by name
proc race::instance {netlist name cell connections} {
    return [bench::instance [char::ports $netlist $cell] x$name $cell $connections]
}

# Stimuli of a configuration as {name output expected}: the output node
# and the level that it must keep
proc race::stimuli {configuration} {
    switch -- $configuration {
        pair_pn - pair_np - dff - dff2 - dff4 - dffr {
            return [list [list ${configuration}_1 ${configuration}_1_q 1] \
                         [list ${configuration}_0 ${configuration}_0_q 0]]
        }
        nand2 {
            return {{nand2_held nand2_held_q 1} {nand2_falls nand2_falls_q 1} {nand2_short nand2_short_q 1}}
        }
    }
    error "clock_race: unknown configuration $configuration"
}

# Circuit lines of one configuration. Each stimulus has its own clock, so
# that searches of different stimuli can share a transient.
proc race::circuit {netlist configuration} {
    variable load
    set lines {}
    foreach stimulus [stimuli $configuration] {
        lassign $stimulus name output
        set clock ${name}_clk
        lappend lines "v$clock $clock 0 pwl(0 0 1 0)"
        switch -- $configuration {
            pair_pn - pair_np {
                lassign [expr {$configuration eq "pair_pn"
                    ? {tspc_hs__platch_1 tspc_hs__nlatch_1}
                    : {tspc_hs__nlatch_1 tspc_hs__platch_1}}] first second
                lappend lines "v${name}_d ${name}_d 0 pwl(0 0 1 0)" \
                    [instance $netlist ${name}_first $first [list D ${name}_d CLK $clock Q ${name}_m]] \
                    [instance $netlist ${name}_second $second [list D ${name}_m CLK $clock Q $output]]
            }
            dff - dff2 - dff4 - dffr {
                set flop [dict get $race::flops $configuration]
                lappend lines "v${name}_d ${name}_d 0 pwl(0 0 1 0)" \
                    [instance $netlist $name [dict get $flop cell] \
                         [dict merge [list D ${name}_d CLK $clock Q $output] [dict get $flop tied]]]
            }
            nand2 {
                lappend lines "v${name}_a ${name}_a 0 pwl(0 0 1 0)" \
                    [instance $netlist $name tspc_hs__nand2_nlatch_1 [list A ${name}_a B vpwr CLK $clock Q $output]]
            }
        }
        lappend lines "c$output $output 0 $load"
    }
    return $lines
}

#------------------------------------------------------------------------------
# Stimulus
#------------------------------------------------------------------------------

# Sources, judged windows and stop time of one stimulus at a slew in ns.
# Sources map a source name to its PWL points; a window is
# {output expected from to}. With a slew of {} the sources stay at their
# starting levels.
proc race::stimulus {configuration name slew vdd} {
    variable held
    variable lead
    variable settle
    variable data_slew
    set quiet [expr {$slew eq ""}]
    if {$quiet} {set slew $data_slew}
    set clock_slew [expr {$slew * 1e-9}]
    set quick [expr {$data_slew * 1e-9}]
    set ramp [char::ramp $clock_slew]
    set output ${name}_q

    if {$configuration eq "nand2"} {
        # Evaluated with A = B = 1 at the start, then the falling and the
        # rising edge. nand2_held holds A high through a held phase after
        # each edge. nand2_short holds A high too, but raises CLK after it
        # has rested low for short_low only: n2 below the latch pull-down
        # then has had less time to charge from y, and the clocked foot takes
        # more charge from y at the rising edge. nand2_falls lets A fall
        # with CLK.
        variable short_low
        set falling [expr {$lead + $ramp / 2.0}]
        set rising [expr {$falling + $held + $ramp / 2.0}]
        if {$name eq "nand2_short"} {
            set rising [expr {$falling + $ramp + $short_low}]
        }
        set clock_edges [list [list $falling 0 $clock_slew] [list $rising 1 $clock_slew]]
        set data_edges {}
        set windows [list [list $output 1 [expr {$falling - $ramp / 2.0}] [expr {$falling + $held}]]]
        if {$name eq "nand2_held"} {
            lappend windows [list $output 1 [expr {$rising - $ramp / 2.0}] [expr {$rising + $held}]]
            set stop [expr {$rising + $held + 0.1e-9}]
        } elseif {$name eq "nand2_short"} {
            set windows [list [list $output 1 [expr {$falling - $ramp / 2.0}] [expr {$rising + $held}]]]
            set stop [expr {$rising + $held + 0.1e-9}]
        } else {
            set data_edges [list [list $falling 0 $quick]]
            set stop [expr {$falling + $held + 0.1e-9}]
        }
        if {$quiet} {lassign {{} {}} clock_edges data_edges}
        set sources [dict create v${name}_clk [char::pwl 1 $clock_edges $vdd] \
                                 v${name}_a [char::pwl 1 $data_edges $vdd]]
        return [list $sources $windows $stop]
    }

    # A setting edge stores the old value, the data changes while the
    # receiving latch holds, and the racing edge follows
    set expected [lindex [lsearch -inline -index 0 [stimuli $configuration] $name] 2]
    set start [expr {$configuration eq "pair_np" ? 1 : 0}]
    set setting [expr {$lead + $ramp / 2.0}]
    set change [expr {$setting + $ramp / 2.0 + $settle}]
    set racing [expr {$setting + $ramp + 2.0 * $settle}]
    set clock_edges [list [list $setting [expr {1 - $start}] $clock_slew] [list $racing $start $clock_slew]]
    set data_edges [list [list $change [expr {1 - $expected}] $quick]]
    if {$quiet} {lassign {{} {}} clock_edges data_edges}
    set sources [dict create v${name}_clk [char::pwl $start $clock_edges $vdd] \
                             v${name}_d [char::pwl $expected $data_edges $vdd]]
    set windows [list [list $output $expected [expr {$racing - $ramp / 2.0}] [expr {$racing + $held}]]]
    return [list $sources $windows [expr {$racing + $held + 0.1e-9}]]
}

#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

# The output holds when it never lies on the far side of VDD/2 from its
# expected level anywhere in the window
proc race::holds {wave expected vdd from to} {
    measure::check_wave $wave
    lassign $wave times values
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "clock_race: the window $from to $to s lies outside the run"
    }
    set middle [expr {0.5 * $vdd}]
    set seen [list [measure::value_at $wave $from] [measure::value_at $wave $to]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {lappend seen $value}
    }
    foreach value $seen {
        if {$expected ? $value <= $middle : $value >= $middle} {
            return 0
        }
    }
    return 1
}

# Columns of a wrdata file that must reach the stop time
proc race::read_wave {path count stop} {
    set columns [ngspice::read_table $path $count]
    set last [lindex $columns 0 end]
    if {$last < 0.999 * $stop} {
        error "clock_race: $path stops at $last s, not $stop s"
    }
    return $columns
}

# One transient of several searches, each at its own slew. Units is a dict
# of search name and {slew stimuli}; every other stimulus of the deck, given
# by configuration in deck, stays quiet. Returns a dict of search name and
# verdict, 1 when every stimulus of that search holds.
proc race::transient {session vdd deck units} {
    variable max_step
    set slews [dict create]
    dict for {unit value} $units {
        lassign $value slew names
        foreach name $names {dict set slews $name $slew}
    }

    set commands {}
    set probes {}
    set judged [dict create]
    set stop 0.0
    dict for {configuration names} $deck {
        foreach name $names {
            set slew [expr {[dict exists $slews $name] ? [dict get $slews $name] : ""}]
            lassign [stimulus $configuration $name $slew $vdd] sources windows end
            dict for {source points} $sources {
                lappend commands "alter @$source\[pwl\] = \[ $points \]"
            }
            if {$slew eq ""} continue
            dict set judged $name $windows
            foreach window $windows {
                set output [lindex $window 0]
                if {$output ni $probes} {lappend probes $output}
            }
            set stop [expr {max($stop, $end)}]
        }
    }
    if {![llength $probes]} {
        error "clock_race: a transient with no stimulus"
    }
    set file [file join [dict get $session folder] wave.txt]
    file delete $file
    lappend commands "tran 1p $stop 0 $max_step" \
        "wrdata wave.txt [join [lmap probe $probes {string cat v( $probe )}]]" "destroy all"
    ngspice::command $session [join $commands \n]

    set columns [read_wave $file [llength $probes] $stop]
    set times [lindex $columns 0]
    set verdicts [dict create]
    dict for {unit value} $units {
        set verdict 1
        foreach name [lindex $value 1] {
            if {![dict exists $judged $name]} {
                error "clock_race: the deck has no stimulus $name"
            }
            foreach window [dict get $judged $name] {
                lassign $window output expected from to
                set wave [list $times [lindex $columns [expr {[lsearch -exact $probes $output] + 1}]]]
                if {![holds $wave $expected $vdd $from $to]} {set verdict 0}
            }
        }
        dict set verdicts $unit $verdict
    }
    return $verdicts
}

#------------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------------

# Largest passing slew of a predicate, as {slew state}: bound when the
# highest slew passes, floor when the lowest fails, raced otherwise
proc race::search {predicate} {
    variable lowest
    variable highest
    variable resolution
    variable most_steps
    if {[{*}$predicate $highest]} {
        return [list $highest bound]
    }
    if {![{*}$predicate $lowest]} {
        return [list 0 floor]
    }
    return [list [measure::bisect $predicate $lowest $highest $resolution $most_steps 1] raced]
}

# Predicate of one search: it hands the slew to the driver below and waits
# for the verdict
proc race::ask {slew} {
    return [yield [list ask $slew]]
}

proc race::searcher {} {
    return [list done {*}[search ::race::ask]]
}

# Several searches in step, so that one transient serves the next slew of
# each. The searches run as coroutines. Units is a dict of search name and
# its stimuli, deck a dict of configuration and the stimuli in the deck.
# Returns a dict of search name and {slew state}, in the order of units.
proc race::search_all {session vdd deck units} {
    variable most_steps
    set asked [dict create]
    set results [dict create]
    try {
        dict for {unit names} $units {
            dict set asked $unit [coroutine ::race::walk_$unit ::race::searcher]
        }
        for {set round 0} {$round < $most_steps + 3} {incr round} {
            set pending [dict create]
            dict for {unit reply} $asked {
                lassign $reply kind value state
                if {$kind eq "done"} {
                    dict set results $unit [list $value $state]
                } else {
                    dict set pending $unit [list $value [dict get $units $unit]]
                }
            }
            if {![dict size $pending]} {
                return [dict map {unit names} $units {dict get $results $unit}]
            }
            set verdicts [transient $session $vdd $deck $pending]
            set asked [dict create]
            foreach unit [dict keys $pending] {
                dict set asked $unit [::race::walk_$unit [dict get $verdicts $unit]]
            }
        }
        error "clock_race: the searches did not end in [expr {$most_steps + 3}] rounds"
    } finally {
        foreach unit [dict keys $units] {
            if {[llength [info commands ::race::walk_$unit]]} {
                rename ::race::walk_$unit {}
            }
        }
    }
}

#------------------------------------------------------------------------------
# Results
#------------------------------------------------------------------------------

# Slew in ns to three decimals, rounded down
proc race::rounded {slew} {
    return [format %.3f [expr {floor($slew * 1000.0 + 1e-6) / 1000.0}]]
}

# Margin of each cell as {cell slew state}. The latches take the lesser of
# the two pair orders.
proc race::margins {results} {
    variable cells
    variable members
    set margins {}
    foreach cell $cells {
        set found {}
        dict for {configuration result} $results {
            if {$cell in [dict get $members $configuration]} {
                lappend found [list $configuration [lindex $result 0]]
            }
        }
        if {![llength $found]} continue
        lassign [dict get $results [lindex [measure::worst $found min] 0]] slew state
        lappend margins [list $cell [rounded $slew] $state]
    }
    return $margins
}

# Configurations whose cells are all among the given cells, in order
proc race::chosen {present} {
    variable configurations
    variable members
    set chosen {}
    foreach configuration $configurations {
        set complete 1
        foreach cell [dict get $members $configuration] {
            if {$cell ni $present} {set complete 0}
        }
        if {$complete} {lappend chosen $configuration}
    }
    if {![llength $chosen]} {
        error "clock_race: no configuration has all its cells among: $present"
    }
    return $chosen
}

# Lines that the run prints: figures, and a note for each search that
# reached its bound
proc race::summary {results} {
    variable highest
    set pairs {}
    dict for {configuration result} $results {
        lappend pairs [list $configuration [rounded [lindex $result 0]]]
    }
    set least [lindex [measure::worst $pairs min] 1]
    set lines [list [format "max_clock_slew_ns = %s" $least]]
    foreach pair $pairs {
        lappend lines [format "%s_slew_ns = %s" {*}$pair]
    }
    dict for {configuration result} $results {
        if {[lindex $result 1] eq "bound"} {
            lappend lines "clock_race: $configuration holds at [format %g $highest] ns, the largest slew searched, so its margin is larger than [format %g $highest] ns"
        }
    }
    return $lines
}

proc race::temperature {temp} {
    return [format %g $temp]
}

# results.txt holds the margin lines that Liberty max_transition reads;
# configurations.txt holds each configuration's result for the report
proc race::write_results {folder corner temp results seconds} {
    set temp [temperature $temp]
    set channel [open [file join $folder configurations.txt] w]
    dict for {configuration result} $results {
        lassign $result slew state
        puts $channel "configuration $configuration $corner $temp [rounded $slew] $state"
    }
    puts $channel "seconds $corner $temp $seconds"
    puts $channel [format "held %s %s %.1f" $corner $temp [expr {$race::held * 1e9}]]
    close $channel
    set channel [open [file join $folder results.txt] w]
    foreach margin [margins $results] {
        lassign $margin cell slew state
        puts $channel "margin $cell $corner $temp $slew $state"
    }
    close $channel
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

proc race::run {arguments} {
    variable cells
    variable held
    variable retention_report
    set start [clock milliseconds]
    set index [lsearch -exact $arguments -retention]
    if {$index >= 0} {
        set retention_report [lindex $arguments $index+1]
        set arguments [lreplace $arguments $index $index+1]
    }
    set held [retention::held_phase $retention_report]
    puts [format "clock_race: held phase %.1f ns, from the lowest clock of %s" [expr {$held * 1e9}] $retention_report]
    set index [lsearch -exact $arguments -cells]
    set present $cells
    if {$index >= 0} {
        set present [lindex $arguments $index+1]
        set arguments [lreplace $arguments $index $index+1]
    }
    set settings [bench::settings $arguments $present]
    set folder [dict get $settings dir]
    set netlist [dict get $settings netlist]
    set vdd [dict get $settings vdd]
    file delete [file join $folder results.txt] [file join $folder configurations.txt]
    if {![file exists $netlist]} {
        error "clock_race: no netlist $netlist"
    }
    set configurations [chosen [retention::subcircuits $netlist]]

    set lines {}
    set deck [dict create]
    foreach configuration $configurations {
        lappend lines {*}[circuit $netlist $configuration]
        dict set deck $configuration [lmap stimulus [stimuli $configuration] {lindex $stimulus 0}]
    }
    lappend lines "vvpwr vpwr 0 $vdd"
    set text [bench::deck $settings "clock_race: CLK slew at which the latches hold" $lines]

    set session [ngspice::start $folder $text]
    try {
        set results [search_all $session $vdd $deck $deck]
    } finally {
        ngspice::stop $session
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    foreach line [summary $results] {puts $line}
    write_results $folder [dict get $settings corner] [dict get $settings temp] $results $seconds
    puts "clock_race: [dict get $settings corner] at [temperature [dict get $settings temp]] C took $seconds s"
}

#------------------------------------------------------------------------------
# Report and comparison
#------------------------------------------------------------------------------

proc race::read_margins {path} {
    if {![file exists $path]} {
        error "clock_race: no results file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_margins $text $path]
}

# Margin lines as a dict keyed by {cell corner temp}; every line must be a
# margin line
proc race::parse_margins {text path} {
    variable cells
    set margins [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind cell corner temp slew state
        if {[llength $words] != 6 || $kind ne "margin" || $cell ni $cells
                || ![string is double -strict $temp] || ![regexp {^\d+\.\d{3}$} $slew]
                || $state ni {bound floor raced}} {
            error "clock_race: $path line $number is not a margin line: $line"
        }
        set key [list $cell $corner [temperature $temp]]
        if {[dict exists $margins $key]} {
            error "clock_race: $path holds $key twice"
        }
        dict set margins $key [list $slew $state]
    }
    if {![dict size $margins]} {
        error "clock_race: $path holds no margin line"
    }
    return $margins
}

# Margin lines of several results files; a point in two files is an error
proc race::gather {paths} {
    if {![llength $paths]} {
        error "clock_race: no results file given"
    }
    set margins [dict create]
    foreach path $paths {
        dict for {key value} [read_margins $path] {
            if {[dict exists $margins $key]} {
                error "clock_race: $key is in more than one results file"
            }
            dict set margins $key $value
        }
    }
    return $margins
}

# Configuration results and run times beside a results file
proc race::read_configurations {path} {
    variable configurations
    set path [file join [file dirname $path] configurations.txt]
    if {![file exists $path]} {
        error "clock_race: no configurations file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set seconds {}
    set helds {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 6 && [lindex $words 0] eq "configuration"
                && [lindex $words 1] in $configurations
                && [string is double -strict [lindex $words 3]]
                && [regexp {^\d+\.\d{3}$} [lindex $words 4]]
                && [lindex $words 5] in {bound floor raced}} {
            lassign $words - configuration corner temp slew state
            dict set found [list $configuration $corner [temperature $temp]] [list $slew $state]
        } elseif {[llength $words] == 4 && [lindex $words 0] eq "seconds"
                && [string is integer -strict [lindex $words 3]]} {
            lappend seconds [lindex $words 1] [temperature [lindex $words 2]] [lindex $words 3]
        } elseif {[llength $words] == 4 && [lindex $words 0] eq "held"
                && [string is double -strict [lindex $words 3]] && [lindex $words 3] > 0} {
            lappend helds [lindex $words 1] [temperature [lindex $words 2]] [lindex $words 3]
        } else {
            error "clock_race: $path line $number is not understood: $line"
        }
    }
    return [list $found $seconds $helds]
}

proc race::report {out paths} {
    variable cells
    variable configurations
    variable corners
    variable temperatures
    variable highest
    variable lowest
    set margins [gather $paths]
    set found [dict create]
    set times [dict create]
    set phases [dict create]
    foreach path $paths {
        lassign [read_configurations $path] part seconds helds
        set found [dict merge $found $part]
        foreach {corner temp value} $seconds {
            set key [list $corner $temp]
            dict set times $key [expr {([dict exists $times $key] ? [dict get $times $key] : 0) + $value}]
        }
        foreach {corner temp value} $helds {
            dict set phases [list $corner $temp] $value
        }
    }
    set phase [lsort -unique [dict values $phases]]
    if {[llength $phase] != 1} {
        error "clock_race: the results do not share one held phase: [dict values $phases]"
    }

    # Every cell and configuration at every point
    foreach corner $corners {
        foreach temp $temperatures {
            foreach cell $cells {
                if {![dict exists $margins [list $cell $corner $temp]]} {
                    error "clock_race: the results hold no margin of $cell at $corner and $temp C"
                }
            }
            foreach configuration $configurations {
                if {![dict exists $found [list $configuration $corner $temp]]} {
                    error "clock_race: the results hold no $configuration at $corner and $temp C"
                }
            }
        }
    }

    set lines [list "Generated by benches/clock_race.tcl from the runs of make race; do not edit." \
        "" \
        "Largest 20-80 % CLK slew (ns) at which each configuration holds, run outside" \
        "signoff on the netlists of build/extracted. State bound means that the largest" \
        "slew searched ([format %g $highest] ns) held, floor that the least ([format %g $lowest] ns) raced." \
        "Each output is judged until $phase ns after the racing edge, half a period at the" \
        "lowest clock frequency of reports/retention.txt (at least half a period at 10 MHz)." \
        ""]
    set row [format "%-7s %8s" Corner "Temp (C)"]
    foreach configuration $configurations {
        append row [format "  %-13s" $configuration]
    }
    lappend lines [string trimright $row]
    foreach corner $corners {
        foreach temp $temperatures {
            set row [format "%-7s %8s" $corner $temp]
            foreach configuration $configurations {
                append row [format "  %-13s" [join [dict get $found [list $configuration $corner $temp]]]]
            }
            lappend lines [string trimright $row]
        }
    }
    lappend lines "" "Run time of each point, the sum over its runs (s):"
    foreach corner $corners {
        foreach temp $temperatures {
            if {![dict exists $times [list $corner $temp]]} {
                error "clock_race: the results hold no run time at $corner and $temp C"
            }
            if {![dict exists $phases [list $corner $temp]]} {
                error "clock_race: the results hold no held phase at $corner and $temp C"
            }
            lappend lines [format "  %-4s %5s C  %5d" $corner $temp [dict get $times [list $corner $temp]]]
        }
    }
    lappend lines "" "Margin of each cell, the lesser pair order for the two latches:"
    foreach cell $cells {
        foreach corner $corners {
            foreach temp $temperatures {
                lassign [dict get $margins [list $cell $corner $temp]] slew state
                lappend lines "margin $cell $corner $temp $slew $state"
            }
        }
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

# Margins of a later run against the committed report, within the tolerance
# Description of a margin that moved by more than the tolerance, or ""
proc race::margin_moved {committed later} {
    variable tolerance
    set old [lindex $committed 0]
    set new [lindex $later 0]
    if {abs($new - $old) > $tolerance + 1e-9} {
        return "$new ns against $old ns"
    }
    return ""
}

proc race::compare {report paths} {
    variable tolerance
    if {![file exists $report]} {
        error "clock_race: no report $report"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    set committed [parse_margins [join [lsearch -all -inline -regexp [split $text \n] {^margin\s}] \n] $report]
    if {[lindex $paths 0] eq "-cells"} {
        set wanted [lindex $paths 1]
        set paths [lrange $paths 2 end]
        set committed [dict filter $committed script {key value} {expr {[lindex $key 0] in $wanted}}]
        if {![dict size $committed]} {
            error "clock_race: $report holds no margin of $wanted"
        }
    }
    set later [gather $paths]

    set problems [bench::differences $committed $later $report race::margin_moved]
    if {[llength $problems]} {
        error "clock_race: the report is stale or the run is short:\n[join $problems \n]"
    }
    puts "clock_race: [dict size $later] margins agree with $report within $tolerance ns"
}

bench::entry race $race::self
