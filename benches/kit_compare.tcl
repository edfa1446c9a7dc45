#------------------------------------------------------------------------------
# kit_compare.tcl
# Central cells beside their kit neighbours
#------------------------------------------------------------------------------

# tclsh benches/kit_compare.tcl -corner tt -temp 25 -dir FOLDER [-netlist PATTERN] [-cells LIST]
# tclsh benches/kit_compare.tcl -report REPORT.rst RESULTS ...
# tclsh benches/kit_compare.tcl -compare REPORT.txt [-cells LIST] RESULTS ...
# Under signoff the run settings come from its environment.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname $bench_folder] scripts second_simulation.tcl]

namespace eval kit {
    # Each pair: our cell, the kit cells beside it, the kind of clocking
    # (flop: captures at the rising edge; high or low: the level at which
    # the latch is transparent) and the data edges that the figures use.
    # A and B of the merged cell may fall only while CLK is low, so its
    # setup, hold and least D-to-Q take the rising A alone. A run takes the
    # pairs whose cell is in its netlist; scale multiplies the loads of a
    # stronger pair.
    variable pairs {
        dff    {ours tspc_hs__dff_1          kit {sky130_fd_sc_hs__dfxtp_1} kind flop edges {rise fall}}
        nlatch {ours tspc_hs__nlatch_1       kit {sky130_fd_sc_hs__dlxtp_1} kind high edges {rise fall}}
        platch {ours tspc_hs__platch_1       kit {sky130_fd_sc_hs__dlxtn_1} kind low  edges {rise fall}}
        nand2  {ours tspc_hs__nand2_nlatch_1 kit {sky130_fd_sc_hs__nand2_1 sky130_fd_sc_hs__dlxtp_1} kind high edges {rise}}
        dff2   {ours tspc_hs__dff_2          kit {sky130_fd_sc_hs__dfxtp_2} kind flop edges {rise fall} scale 2}
        dff4   {ours tspc_hs__dff_4          kit {sky130_fd_sc_hs__dfxtp_4} kind flop edges {rise fall} scale 4}
        dffr   {ours tspc_hs__dffr_1         kit {sky130_fd_sc_hs__dfrtp_1} kind flop edges {rise fall}}
    }

    # Cells of every pair, the default of a run outside signoff
    variable cells {tspc_hs__dff_1 tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__nand2_nlatch_1
                    sky130_fd_sc_hs__nand2_1 tspc_hs__dff_2 tspc_hs__dff_4 tspc_hs__dffr_1}

    # Kit netlists extracted from the kit's GDS, read beside the header
    variable kit_netlists {sky130_fd_sc_hs__dfxtp_1 sky130_fd_sc_hs__dlxtp_1 sky130_fd_sc_hs__dlxtn_1
                           sky130_fd_sc_hs__dfxtp_2 sky130_fd_sc_hs__dfxtp_4 sky130_fd_sc_hs__dfrtp_1}

    # Pins held inactive on vpwr
    variable tied {RESET_B}

    # Stimulus: 20-80 % slew of every edge, loads, the clock period and the
    # capturing edge of the timing runs
    variable slew      50e-12
    variable loads     {4e-15 20e-15}
    variable period    2e-9
    variable capture   3e-9
    variable stop      0.95e-9
    variable early     0.5e-9
    variable max_step  20e-12

    # Searches: setup and hold by bisection between these bounds, the least
    # D-to-Q by golden section over a window above the least capturing skew
    variable bound       0.6e-9
    variable resolution  1e-12
    variable most_steps  12
    variable window      0.6e-9
    variable most_golden 18
    variable push_out    0.05
    variable moved       0.10

    # Energy runs: cycles before the window and in it; leakage is the mean
    # supply power from 10 to 50 ns after the clock stops
    variable warm_cycles 2
    variable cycles      20
    variable leak_from   10e-9
    variable leak_to     50e-9

    # Inner nodes of the D-to-Q path of our flip-flop, in order from D; each
    # stage inverts
    variable stage_nodes {tspc_hs__dff_1 {din x1 y1 x2 y2}}

    # Agreement of the kit cells with the kit's tt Liberty. The push-out of
    # the setup above gives the kit flip-flop's setup within 6 % at both
    # data edges. The kit latches' setups lie 30 to 50 ps before any
    # push-out of their D-to-Q at all, so no push-out reproduces them, and
    # their rows are reported without stopping the run.
    variable agreement 0.15

    # dfxtp_2 has the D side of dfxtp_1 device for device, and the bench
    # gives both the same setup within 1 ps, but the kit's Liberty puts
    # dfxtp_2's setup 20 ps below dfxtp_1's and dfxtp_4's. Its setup rows are
    # reported without stopping the run.
    variable outliers {sky130_fd_sc_hs__dfxtp_2 {setup_rise setup_fall}}

    variable kit_lef     {$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef}
    variable kit_liberty {$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib}

    variable self [file normalize [info script]]
}

proc kit::fail {message} {
    return -code error -errorcode KIT "kit_compare: $message"
}

# Path with $FLOW_HOME replaced from the environment
proc kit::flow_path {path} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        fail "FLOW_HOME is not set, so $path cannot be found"
    }
    return [string map [list {$FLOW_HOME} $::env(FLOW_HOME)] $path]
}

#------------------------------------------------------------------------------
# Least D-to-Q search
#------------------------------------------------------------------------------

# Least of a function by golden section over [low, high]. The function is a
# command prefix called with the argument; it returns a number, or "" where
# Q did not switch, which counts as worse than any number. Returns
# {argument value steps}. The search fails when no point has a value, when
# the bracket is still wider than tolerance after most evaluations, and when
# the least lies at the upper end, where the window is too narrow.
proc kit::least {function low high tolerance most} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set cache [dict create]
    set steps 0
    set evaluate {{function cache steps most x} {
        upvar 1 $cache known $steps count
        if {[dict exists $known $x]} {return [dict get $known $x]}
        incr count
        if {$count > $most} {
            return -code error "kit_compare: the least D-to-Q search took more than $most steps"
        }
        set value [{*}$function $x]
        if {$value ne "" && ![string is double -strict $value]} {
            return -code error "kit_compare: the search function gave '$value', not a number"
        }
        dict set known $x $value
        return $value
    }}
    set worse {{a b} {
        if {$a eq ""} {return [expr {$b ne ""}]}
        if {$b eq ""} {return 0}
        return [expr {$a > $b}]
    }}

    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [apply $evaluate $function cache steps $most $c]
    set fd [apply $evaluate $function cache steps $most $d]
    while {$b - $a > $tolerance} {
        if {[apply $worse $fc $fd]} {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [apply $evaluate $function cache steps $most $d]
        } else {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [apply $evaluate $function cache steps $most $c]
        }
    }
    set best [expr {[apply $worse $fc $fd] ? $d : $c}]
    set value [dict get $cache $best]
    if {$value eq ""} {
        fail "Q never switched between [format %.4g $low] and [format %.4g $high]"
    }
    if {$high - $best <= 2.0 * $tolerance} {
        fail "the least D-to-Q lies at the upper end of the window, [format %.4g $high]"
    }
    return [list $best $value $steps]
}

#------------------------------------------------------------------------------
# Circuits
#------------------------------------------------------------------------------

# Port list of a subcircuit in netlist text
proc kit::ports {text cell} {
    set text [string map {"\n+" " "} $text]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "no subcircuit $cell in the netlists"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Instance line with the ports connected by name
proc kit::instance {text name cell connections} {
    return [bench::instance [ports $text $cell] $name $cell $connections]
}

# Instances of one side: data on d (B of the NAND held high on b), clock on
# clk, output on q
proc kit::side_lines {text side cells} {
    switch -- $side {
        tspc_hs__nand2_nlatch_1 {
            return [list [instance $text xdut $side {A d B b CLK clk Q q}]]
        }
        sky130_fd_sc_hs__nand2_1 {
            lassign $cells nand latch
            return [list [instance $text xnand $nand {A d B b Y y}] \
                         [instance $text xdut $latch {D y GATE clk Q q}]]
        }
        default {
            set cell [lindex $cells 0]
            set ports [ports $text $cell]
            set clock [lsearch -inline -regexp $ports {^(CLK|GATE|GATE_N)$}]
            if {$clock eq ""} {fail "$cell has no clock port"}
            set connections [list D d $clock clk Q q]
            foreach pin $kit::tied {
                if {$pin in $ports} {lappend connections $pin vpwr}
            }
            return [list [instance $text xdut $cell $connections]]
        }
    }
}

# Q follows the data (1) or its inverse (0): the stored function with every
# input high, inverted where Q is the inverse of the stored state
proc kit::sense {side} {
    if {$side eq "sky130_fd_sc_hs__nand2_1"} {return 0}
    if {![dict exists $arcs::cells $side]} {return 1}
    set spec [dict get $arcs::cells $side]
    set storage [lrange [dict get $spec storage] 1 end]
    set inverted [expr {[dict exists $spec functions] && [dict exists [dict get $spec functions] Q]
                        && [dict get $spec functions Q] eq "IQ_N"}]
    foreach key {data_in next_state} {
        if {[dict exists $storage $key]} {
            set function [dict get $storage $key]
            set levels [dict create]
            foreach pin [dict get $spec inputs] {dict set levels $pin 1}
            return [expr {[arcs::value $function $levels] != $inverted}]
        }
    }
    fail "$side has no data function"
}

# Deck of one side, its sources altered by each run
proc kit::deck {settings text side cells} {
    set vdd [dict get $settings vdd]
    set lines [list \
        "vvpwr vpwr 0 $vdd" \
        "vclk clk 0 pwl(0 0 1 0)" \
        "vdata d 0 pwl(0 0 1 0)" \
        "vb b 0 $vdd" \
        "cload q 0 4f" \
        ".option abstol=1e-14"]
    lappend lines {*}[side_lines $text $side $cells]
    return [bench::deck $settings "kit_compare: $side" $lines]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Clock of the timing runs: two edges before the capturing one at capture.
# The clock starts low, so that a latch transparent while CLK is high first
# evaluates the old data after a precharge: from the operating point with
# CLK high, the dynamic node of the merged cell floats and Q can start at
# either level.
proc kit::clock_edges {kind} {
    variable capture
    variable period
    set half [expr {$period / 2.0}]
    if {$kind eq "high"} {
        return [list 0 [list [list [expr {$capture - 1.35 * $period}] 1] \
            [list [expr {$capture - $period}] 0] [list [expr {$capture - $half}] 1] [list $capture 0]]]
    }
    return [list 0 [list [list [expr {$capture - $period}] 1] \
        [list [expr {$capture - $half}] 0] [list $capture 1]]]
}

# Edge that Q of a clock-to-Q run is measured from: the capturing edge of a
# flip-flop, the opening edge of a latch
proc kit::launch {kind} {
    variable capture
    variable period
    if {$kind eq "flop"} {return $capture}
    return [expr {$capture - $period / 2.0}]
}

# One transient: clock and data as {start {{time level} ...}}, load in F.
# Returns the waves of v(q), i(vclk) and i(vvpwr) by name, and the step
# count of the run.
proc kit::transient {session vdd clock data load stop {nodes {}}} {
    variable slew
    variable max_step
    set commands {}
    foreach {source levels} [list vclk $clock vdata $data] {
        lassign $levels start edges
        set points [char::pwl $start [lmap edge $edges {list {*}$edge $slew}] $vdd]
        lappend commands "alter @$source\[pwl\] = \[ $points \]"
    }
    lappend commands "alter cload = $load"
    set file [file join [dict get $session folder] wave.txt]
    file delete $file
    set probes [concat {v(q) i(vclk) i(vvpwr)} [lmap node $nodes {string cat "v(xdut." $node ")"}]]
    lappend commands "tran 1p $stop 0 $max_step" "wrdata wave.txt [join $probes]" "destroy all"
    ngspice::command $session [join $commands \n]
    set columns [ngspice::read_table $file [llength $probes]]
    set times [lindex $columns 0]
    if {[lindex $times end] < 0.999 * $stop} {
        fail "the transient stopped at [lindex $times end] s"
    }
    set waves [dict create]
    foreach name [concat {q clk supply} $nodes] column [lrange $columns 1 end] {
        dict set waves $name [list $times $column]
    }
    return $waves
}

# Q after a data edge at time at: {q_direction q_time} of its last 50 %
# crossing, or "" when Q does not reach its new level
proc kit::arrival {waves edge sense vdd at} {
    set rising [expr {($edge eq "rise") == $sense}]
    set direction [expr {$rising ? "rise" : "fall"}]
    if {[catch {measure::edge [dict get $waves q] $direction $at $vdd [expr {$at - 0.1e-9}]} found]} {
        return ""
    }
    return [expr {$at + [lindex $found 0]}]
}

# Timing run with the data edge at time at
proc kit::data_run {state edge at} {
    variable capture
    variable stop
    dict with state {}
    set old [expr {$edge eq "rise" ? 0 : 1}]
    return [transient $session $vdd [clock_edges $kind] [list $old [list [list $at [expr {1 - $old}]]]] \
        $load [expr {$capture + $stop}]]
}

# Clock-to-Q of one data edge: data changes half a nanosecond before the
# launching edge
proc kit::clock_to_q {state edge} {
    variable early
    dict with state {}
    set from [launch $kind]
    set waves [data_run $state $edge [expr {$from - $early}]]
    set at [arrival $waves $edge $sense $vdd [expr {$from - $early}]]
    if {$at eq "" || $at < $from} {
        fail "$side: Q did not follow the [expr {$edge eq "rise" ? "rising" : "falling"}] data at the clock"
    }
    return [expr {$at - $from}]
}

# D-to-Q with the data edge skew before the capturing edge, or "" when Q
# does not take the new value in that cycle
proc kit::d_to_q {state edge skew} {
    variable capture
    dict with state {}
    set at [expr {$capture - $skew}]
    set arrived [arrival [data_run $state $edge $at] $edge $sense $vdd $at]
    if {$arrived eq ""} {return ""}
    return [expr {$arrived - $at}]
}

# Setup passes where Q arrives within the push-out of its time with the
# data far ahead: from the clock for a flip-flop, from the data for a latch
proc kit::setup_delay {state edge skew} {
    variable capture
    dict with state {}
    set value [d_to_q $state $edge $skew]
    if {$value eq "" || $kind ne "flop"} {return $value}
    return [expr {$value - $skew}]
}

proc kit::setup_passes {state edge nominal skew} {
    variable push_out
    set value [setup_delay $state $edge $skew]
    return [expr {$value ne "" && $value <= (1.0 + $push_out) * $nominal}]
}

# Hold passes where a data edge hold after the capturing edge moves Q by no
# more than a tenth of VDD beyond its move with the edge far behind
proc kit::hold_move {state edge hold} {
    variable capture
    dict with state {}
    set waves [data_run $state $edge [expr {$capture + $hold}]]
    set level [expr {(($edge eq "fall") == $sense) ? $vdd : 0.0}]
    lassign [measure::extremes [dict get $waves q] [expr {$capture - 0.1e-9}]] low high
    return [expr {max(abs($high - $level), abs($level - $low))}]
}

proc kit::hold_passes {state edge nominal hold} {
    variable moved
    return [expr {[hold_move $state $edge $hold] <= $nominal + $moved * [dict get $state vdd]}]
}

# Setup or hold by bisection between the bounds, against the figure with
# the data edge half a nanosecond away
proc kit::constraint {state edge kind} {
    variable bound
    variable early
    variable resolution
    variable most_steps
    if {$kind eq "setup"} {
        set nominal [setup_delay $state $edge $early]
        if {$nominal eq ""} {fail "[dict get $state side]: Q did not follow data $early s ahead"}
    } else {
        set nominal [hold_move $state $edge $early]
    }
    return [measure::bisect [list kit::${kind}_passes $state $edge $nominal] \
        $bound [expr {-$bound}] $resolution $most_steps]
}

# Least D-to-Q of a flip-flop: the least capturing skew by bisection, then
# golden section above it. A latch's D-to-Q is flat while it is transparent,
# so it takes the edge half a nanosecond before the latch closes.
proc kit::least_d_to_q {state edge} {
    variable bound
    variable early
    variable resolution
    variable most_steps
    variable window
    variable most_golden
    if {[dict get $state kind] ne "flop"} {
        set value [d_to_q $state $edge $early]
        if {$value eq ""} {fail "[dict get $state side]: Q did not follow the transparent data"}
        return [list $early $value 1]
    }
    set captures [list apply {{state edge skew} {expr {[kit::d_to_q $state $edge $skew] ne ""}}} $state $edge]
    set lowest [measure::bisect $captures $bound [expr {-$bound}] $resolution $most_steps]
    return [least [list kit::d_to_q $state $edge] $lowest [expr {$lowest + $window}] $resolution $most_golden]
}

# Times of the 50 % crossings of the inner nodes and of Q after the data
# edge, at the skew of the least D-to-Q, by node name. Each node makes its
# last crossing in the direction that the stages before it give.
proc kit::stage_times {state edge skew nodes} {
    variable capture
    dict with state {}
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set at [expr {$capture - $skew}]
    set waves [transient $session $vdd [clock_edges $kind] [list $old [list [list $at [expr {1 - $old}]]]] \
        $load [expr {$capture + $kit::stop}] $nodes]
    set rising [expr {$edge eq "rise"}]
    set result [dict create]
    foreach node [concat $nodes q] {
        if {$node ne "q"} {set rising [expr {!$rising}]}
        if {$node eq "q"} {set rising [expr {($edge eq "rise") == $sense}]}
        set crossing [measure::last_crossing [dict get $waves $node] [expr {$vdd / 2.0}] \
            [expr {$rising ? "rise" : "fall"}] $at]
        dict set result $node [expr {$crossing - $at}]
    }
    return $result
}

# Energy window of a run, from just before a falling clock edge to just
# before the falling edge count cycles later, and the window of each rising
# edge in it, over which the clock pin's charge is summed: from after the
# data edge before it to just before the falling edge
proc kit::energy_windows {count} {
    variable period
    variable warm_cycles
    set start [expr {($warm_cycles + 0.45) * $period}]
    set end [expr {$start + $count * $period}]
    set windows {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set rise [expr {($warm_cycles + $cycle + 1) * $period}]
        lappend windows [list [expr {$rise - 0.2 * $period}] [expr {$rise + 0.44 * $period}]]
    }
    return [list $start $end $windows]
}

# Energy per cycle, supply and clock pin, and the clock pin's charge per
# rising edge, over cycles whose data levels are given; the data changes a
# quarter period before each rising clock edge
proc kit::energy_run {state levels} {
    variable period
    variable warm_cycles
    set half [expr {$period / 2.0}]
    set count [llength $levels]
    set clock_edges {}
    set data_edges {}
    # The warm-up cycles hold the last level, so the pattern repeats
    set first [lindex $levels end]
    set all [concat [lrepeat $warm_cycles $first] $levels]
    set index 0
    foreach level $all {
        set rise [expr {($index + 1) * $period}]
        lappend clock_edges [list $rise 1] [list [expr {$rise + $half}] 0]
        lappend data_edges [list [expr {$rise - $period / 4.0}] $level]
        incr index
    }
    dict with state {}
    lassign [energy_windows $count] start end windows
    set waves [transient $session $vdd [list 0 $clock_edges] [list $first $data_edges] $load [expr {$end + 0.1e-9}]]

    set supply [expr {-$vdd * [measure::integral [dict get $waves supply] $start $end]}]
    set charge 0.0
    foreach window $windows {
        set charge [expr {$charge - [measure::integral [dict get $waves clk] {*}$window]}]
    }
    return [dict create energy [expr {($supply + $vdd * $charge) / $count}] \
        charge [expr {$charge / $count}]]
}

# Data levels of a run: constant, two changes in twenty cycles, or a change
# every cycle
proc kit::activity_levels {activity start} {
    variable cycles
    set levels {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        switch -- $activity {
            0   {set level $start}
            10  {set level [expr {($cycle >= $cycles / 4 && $cycle < 3 * $cycles / 4) ? 1 - $start : $start}]}
            100 {set level [expr {($cycle + 1) % 2 ? 1 - $start : $start}]}
            default {fail "no activity $activity"}
        }
        lappend levels $level
    }
    return $levels
}

# Energy per cycle at 0, 10 and 100 % data activity, each the mean of the
# runs from both data levels, and the clock pin capacitance from the runs
# at 0 %
proc kit::energies {state} {
    set result [dict create]
    set charges {}
    foreach activity {0 10 100} {
        set values {}
        foreach start {0 1} {
            set run [energy_run $state [activity_levels $activity $start]]
            lappend values [dict get $run energy]
            if {$activity == 0} {lappend charges [dict get $run charge]}
        }
        dict set result energy_$activity [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
    }
    dict set result c_clock [expr {([lindex $charges 0] + [lindex $charges 1]) / 2.0 / [dict get $state vdd]}]
    return $result
}

# Supply power with the clock stopped at each level and each data level,
# by state name, and their mean
proc kit::leakage {state} {
    variable period
    variable leak_from
    variable leak_to
    dict with state {}
    set powers {}
    set result [dict create]
    foreach level {0 1} {
        foreach data {0 1} {
            set edges [list [list $period 1] [list [expr {1.5 * $period}] 0] [list [expr {2 * $period}] 1]]
            if {!$level} {lappend edges [list [expr {2.5 * $period}] 0]}
            set last [lindex $edges end 0]
            set waves [transient $session $vdd [list 0 $edges] [list $data {}] $load [expr {$last + $leak_to}]]
            set current [measure::integral [dict get $waves supply] [expr {$last + $leak_from}] [expr {$last + $leak_to}]]
            lappend powers [expr {-$vdd * $current / ($leak_to - $leak_from)}]
            dict set result clk${level}_d$data [lindex $powers end]
        }
    }
    dict set result mean [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
    return $result
}

#------------------------------------------------------------------------------
# Figures of one side
#------------------------------------------------------------------------------

# Loads of a pair in F, scaled by its drive, and the tags of the figures at
# them, named by the unscaled loads
proc kit::pair_loads {pair} {
    variable pairs
    variable loads
    set spec [dict get $pairs $pair]
    set scale [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1}]
    return [lmap load $loads {expr {$load * $scale}}]
}

proc kit::load_tags {} {
    variable loads
    return [lmap load $loads {format %.0ff [expr {$load * 1e15}]}]
}

# Name of a ratio of a flop pair: the plain name for dff, the pair's name
# before it for the others
proc kit::ratio_name {pair figure} {
    return [expr {$pair eq "dff" ? "dff_$figure" : "${pair}_$figure"}]
}

proc kit::side_figures {settings text pair side cells} {
    variable pairs
    set loads [pair_loads $pair]
    set kind [dict get $pairs $pair kind]
    set edges [dict get $pairs $pair edges]
    set vdd [dict get $settings vdd]
    set folder [file join [dict get $settings dir] $side]
    set session [ngspice::start $folder [deck $settings $text $side $cells]]
    set figures [dict create]
    try {
        set state [dict create session $session vdd $vdd kind $kind side $side \
            sense [sense $side] load [lindex $loads 0]]
        set leakages [leakage $state]
        dict set figures leakage [dict get $leakages mean]
        dict for {name value} $leakages {
            if {$name ne "mean"} {dict set figures leakage_$name $value}
        }
        foreach load $loads tag [load_tags] {
            dict set state load $load
            # Clock-to-Q is named by the edge of Q
            foreach edge {rise fall} {
                set q_edge [expr {($edge eq "rise") == [dict get $state sense] ? "rise" : "fall"}]
                dict set figures $tag clk_q_$q_edge [clock_to_q $state $edge]
            }
            foreach edge $edges {
                lassign [least_d_to_q $state $edge] skew value
                dict set figures $tag d_to_q_$edge $value
                dict set figures $tag d_to_q_skew_$edge $skew
                if {$load == [lindex $loads 0] && [dict exists $kit::stage_nodes $side]} {
                    dict for {node time} [stage_times $state $edge $skew [dict get $kit::stage_nodes $side]] {
                        dict set figures $tag stage_${edge}_$node $time
                    }
                }
            }
            dict for {name value} [energies $state] {
                dict set figures $tag $name $value
            }
        }
        dict set state load [lindex $loads 0]
        foreach edge $edges {
            dict set figures setup_$edge [constraint $state $edge setup]
            dict set figures hold_$edge [constraint $state $edge hold]
        }
    } finally {
        ngspice::stop $session
    }
    return $figures
}

#------------------------------------------------------------------------------
# Agreement with the kit's Liberty
#------------------------------------------------------------------------------

# Timing types of the clock-to-Q and the setup of a kind of clocking
proc kit::timing_types {kind} {
    switch -- $kind {
        flop    {return {rising_edge setup_rising}}
        high    {return {rising_edge setup_falling}}
        low     {return {falling_edge setup_rising}}
        default {fail "no clocking kind $kind"}
    }
}

# Whether a row of the agreement stops the run
proc kit::gates {cell kind figure} {
    variable outliers
    if {[string match clk_q_* $figure]} {return 1}
    if {[dict exists $outliers $cell] && $figure in [dict get $outliers $cell]} {return 0}
    return [expr {$kind eq "flop"}]
}

# Rows {cell figure ours kit error verdict} of the kit cells' clock-to-Q and
# setup against the Liberty at the bench's slew and first load. measured
# holds, by kit cell, clk_q_rise, clk_q_fall, setup_rise and setup_fall in s,
# and the load in F where it is not the first of the bench.
proc kit::liberty_rows {library measured} {
    variable slew
    variable loads
    variable agreement
    set slew_ns [expr {$slew * 1e9}]
    set rows {}
    dict for {name figures} $measured {
        set load [expr {[dict exists $figures load] ? [dict get $figures load] : [lindex $loads 0]}]
        set point [dict create input_net_transition $slew_ns total_output_net_capacitance [expr {$load * 1e12}] \
            related_pin_transition $slew_ns constrained_pin_transition $slew_ns]
        lassign [timing_types [dict get $figures kind]] delay_type setup_type
        set clock [dict get $figures clock]
        foreach edge {rise fall} {
            set table [second::table $library $name Q $clock $delay_type cell_$edge]
            lappend rows [list $name clk_q_$edge [dict get $figures clk_q_$edge] [expr {[second::kit_value $table $point] * 1e-9}]]
        }
        foreach edge {rise fall} {
            set table [second::table $library $name D $clock $setup_type ${edge}_constraint]
            lappend rows [list $name setup_$edge [dict get $figures setup_$edge] [expr {[second::kit_value $table $point] * 1e-9}]]
        }
    }
    return [lmap row $rows {
        lassign $row name figure ours expected
        if {![string is double -strict $ours]} {fail "$name $figure is not a number: $ours"}
        set error [expr {($ours - $expected) / abs($expected)}]
        list $name $figure $ours $expected $error [expr {abs($error) <= $agreement ? "pass" : "fail"}]
    }]
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# Netlist text of every cell the pairs need: the run's netlist, then the
# kit netlists extracted from the kit's GDS
proc kit::netlists {settings} {
    variable kit_netlists
    set channel [open [dict get $settings netlist]]
    set text [read $channel]
    close $channel
    set extra {}
    foreach cell $kit_netlists {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} continue
        set path [file join $bench::root build kit $cell.spice]
        if {![file exists $path]} {fail "no kit netlist $path (make kit)"}
        set channel [open $path]
        append extra [read $channel] \n
        close $channel
    }
    set path [file join [dict get $settings dir] kit_cells.spice]
    set channel [open $path w]
    puts -nonewline $channel $extra
    close $channel
    dict set settings netlist_text "$text\n$extra"
    dict set settings kit_cells $path
    return $settings
}

proc kit::area {pair side cells} {
    variable kit_lef
    if {$side eq [dict get $kit::pairs $pair ours]} {
        return [char::area [file join $bench::root lef $side.lef] $side]
    }
    set total 0.0
    foreach cell $cells {
        set total [expr {$total + [char::area [flow_path $kit_lef] $cell]}]
    }
    return $total
}

# dff_dq_ratio and dff_energy_ratio from the figures of one load: the
# larger least D-to-Q of the two data edges of each cell, and the energy
# per cycle at 10 % activity
proc kit::ratios {ours theirs} {
    foreach figures [list $ours $theirs] {
        foreach name {d_to_q_rise d_to_q_fall energy_10} {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
                    || [dict get $figures $name] <= 0} {
                fail "no positive $name for the ratios"
            }
        }
    }
    set dq [expr {max([dict get $ours d_to_q_rise], [dict get $ours d_to_q_fall])
                  / max([dict get $theirs d_to_q_rise], [dict get $theirs d_to_q_fall])}]
    return [list $dq [expr {[dict get $ours energy_10] / [dict get $theirs energy_10]}]]
}

# The skew of the least D-to-Q and the node times taken at it are points of
# a flat least: the search places that least within a few ps, while its
# value is steady, so they are written as point lines, which the report
# reads and the comparison with a later run leaves out
proc kit::line_kind {name} {
    if {[string match d_to_q_skew_* $name] || [string match stage_* $name]} {return point}
    return figure
}

proc kit::format_value {value} {
    return [format %.6g $value]
}

proc kit::run {arguments} {
    variable pairs
    variable loads
    variable kit_liberty
    variable cells
    set start [clock milliseconds]
    set index [lsearch -exact $arguments -cells]
    set wanted $cells
    if {$index >= 0} {
        set wanted [lindex $arguments $index+1]
        set arguments [lreplace $arguments $index $index+1]
    }
    set settings [netlists [bench::settings $arguments $wanted]]
    set present [lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} \
        [dict get $settings netlist_text]] {set name}]
    set chosen [dict filter $pairs script {pair spec} {expr {[dict get $spec ours] in $present}}]
    if {![dict exists $chosen dff]} {fail "the netlist holds no tspc_hs__dff_1, whose ratios the rows need"}
    # The kit netlists join the deck through the header's neighbour file
    set header [file join [dict get $settings dir] header_kit.spice]
    set channel [open $header w]
    puts $channel ".include \"[dict get $settings header]\""
    puts $channel ".include \"[dict get $settings kit_cells]\""
    close $channel
    dict set settings header $header
    set corner [dict get $settings corner]
    set folder [dict get $settings dir]
    file delete [file join $folder results.txt]

    set lines {}
    set results [dict create]
    dict for {pair spec} $chosen {
        set ours [dict get $spec ours]
        foreach side [list $ours [lindex [dict get $spec kit] 0]] {
            set members [expr {$side eq $ours ? [list $ours] : [dict get $spec kit]}]
            set figures [side_figures $settings [dict get $settings netlist_text] $pair $side $members]
            dict set figures area [area $pair $side $members]
            dict set results $pair [expr {$side eq $ours ? "ours" : "kit"}] $figures
            dict for {name value} $figures {
                if {[llength $value] > 1} {
                    dict for {inner number} $value {
                        lappend lines "[line_kind $inner] $pair $side $corner $name.$inner [format_value $number]"
                    }
                } else {
                    lappend lines "[line_kind $name] $pair $side $corner $name [format_value $value]"
                }
            }
            puts "kit_compare: $pair $side done"
        }
    }

    # Ratios of the locked rows at each load: the D-to-Q ratio is the worst
    # over the flip-flops of the run, each at its scaled load, and the
    # energy ratio is that of dff_1
    foreach tag [load_tags] {
        set found {}
        dict for {pair spec} $chosen {
            if {[dict get $spec kind] ne "flop"} continue
            lassign [ratios [dict get $results $pair ours $tag] [dict get $results $pair kit $tag]] dq energy
            lappend lines "ratio [ratio_name $pair dq_ratio] $corner $tag [format_value $dq]" \
                          "ratio [ratio_name $pair energy_ratio] $corner $tag [format_value $energy]"
            lappend found [list $pair $dq]
            if {$pair eq "dff"} {set dff_energy $energy}
        }
        bench::figure dff_dq_ratio [lindex [measure::worst $found max] 1]
        bench::figure dff_energy_ratio $dff_energy
    }

    # The bench's own check at tt
    set failed 0
    if {$corner eq "tt"} {
        set measured [dict create]
        dict for {pair spec} $chosen {
            set name [lindex [dict get $spec kit] end]
            if {$pair eq "nand2"} continue
            set figures [dict get $results $pair kit]
            set tag [lindex [load_tags] 0]
            dict set measured $name [dict create kind [dict get $spec kind] load [lindex [pair_loads $pair] 0] \
                clock [expr {[dict get $spec kind] eq "low" ? "GATE_N" : ([dict get $spec kind] eq "high" ? "GATE" : "CLK")}] \
                clk_q_rise [dict get $figures $tag clk_q_rise] clk_q_fall [dict get $figures $tag clk_q_fall] \
                setup_rise [dict get $figures setup_rise] setup_fall [dict get $figures setup_fall]]
        }
        set library [liberty::read [flow_path $kit_liberty]]
        foreach row [liberty_rows $library $measured] {
            lassign $row name figure ours expected error verdict
            lappend lines [format "check %s %s %.1f %.1f %+.1f %s" $name $figure \
                [expr {$ours * 1e12}] [expr {$expected * 1e12}] [expr {$error * 100}] $verdict]
            puts [lindex $lines end]
            if {$verdict ne "pass" && [gates $name [dict get $measured $name kind] $figure]} {incr failed}
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    lappend lines "seconds $corner $seconds"
    set channel [open [file join $folder results.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts "kit_compare: $corner took $seconds s"
    if {$failed} {
        fail "$failed figures of the kit cells disagree with the kit's Liberty by more than [expr {round($kit::agreement * 100)}] %"
    }
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# Lines of a results file as a dict: figures by {pair side corner name},
# ratios by {ratio corner load}, and the check rows
proc kit::read_results {path} {
    if {![file exists $path]} {fail "no results file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create figures {} points {} ratios {} checks {} seconds {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {\m[-+]?(nan|inf|infinity)\M} $line]} {
            fail "$path line $number holds a value that is not a number: $line"
        }
        switch -- [lindex $words 0] {
            figure - point {
                if {[llength $words] != 6 || ![string is double -strict [lindex $words 5]]} {
                    fail "$path line $number is not a [lindex $words 0] line: $line"
                }
                dict set result [lindex $words 0]s [lrange $words 1 4] [lindex $words 5]
            }
            ratio {
                if {[llength $words] != 5 || ![string is double -strict [lindex $words 4]]} {
                    fail "$path line $number is not a ratio line: $line"
                }
                dict set result ratios [lrange $words 1 3] [lindex $words 4]
            }
            check {
                if {[llength $words] != 7 || [lindex $words 6] ni {pass fail}} {
                    fail "$path line $number is not a check line: $line"
                }
                dict lappend result checks [lrange $words 1 end]
            }
            seconds {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 2]]} {
                    fail "$path line $number is not a seconds line: $line"
                }
                dict set result seconds [lindex $words 1] [lindex $words 2]
            }
            default {
                fail "$path line $number is not understood: $line"
            }
        }
    }
    if {![dict size [dict get $result ratios]]} {fail "$path holds no ratio"}
    return $result
}

# Rows of the corner tables: label, unit, figure name and the factor from
# the figure's unit
proc kit::report_rows {} {
    set rows [list [list "Area" "um2" area 1]]
    foreach tag {4f 20f} {
        set load [string map {f " fF"} $tag]
        lappend rows \
            [list "Clock-to-Q, Q rise, $load" ps $tag.clk_q_rise 1e12] \
            [list "Clock-to-Q, Q fall, $load" ps $tag.clk_q_fall 1e12] \
            [list "Least D-to-Q, D rise, $load" ps $tag.d_to_q_rise 1e12] \
            [list "Least D-to-Q, D fall, $load" ps $tag.d_to_q_fall 1e12]
    }
    lappend rows \
        [list "Setup, D rise" ps setup_rise 1e12] \
        [list "Setup, D fall" ps setup_fall 1e12] \
        [list "Hold, D rise" ps hold_rise 1e12] \
        [list "Hold, D fall" ps hold_fall 1e12]
    foreach tag {4f 20f} {
        set load [string map {f " fF"} $tag]
        foreach activity {0 10 100} {
            lappend rows [list "Energy, $activity % data, $load" fJ $tag.energy_$activity 1e15]
        }
    }
    lappend rows \
        [list "CLK capacitance" fF 4f.c_clock 1e15] \
        [list "Leakage, clock stopped" nW leakage 1e9]
    return $rows
}

proc kit::short_name {cell} {
    return [string map {tspc_hs__ "" sky130_fd_sc_hs__ ""} $cell]
}

# List-table lines of one corner for some pairs
proc kit::corner_table {figures corner chosen} {
    variable pairs
    set columns {}
    foreach pair $chosen {
        set spec [dict get $pairs $pair]
        lappend columns [list $pair [dict get $spec ours] [short_name [dict get $spec ours]]]
        set kit [dict get $spec kit]
        lappend columns [list $pair [lindex $kit 0] [join [lmap cell $kit {short_name $cell}] " + "]]
    }
    set lines [list ".. list-table::" "   :header-rows: 1" "   :stub-columns: 1" ""]
    lappend lines "   * - Figure" "     - Unit"
    foreach column $columns {lappend lines "     - [lindex $column 2]"}
    foreach row [report_rows] {
        lassign $row label unit name factor
        lappend lines "   * - $label" "     - $unit"
        foreach column $columns {
            lassign $column pair side
            set key [list $pair $side $corner $name]
            if {[dict exists $figures $key]} {
                set value [expr {[dict get $figures $key] * $factor}]
                lappend lines "     - [format [expr {$unit eq "um2" ? "%.3f" : (abs($value) < 10 ? "%.2f" : "%.1f")}] $value]"
            } else {
                lappend lines "     - n/a"
            }
        }
    }
    return $lines
}

# Stage delays of our flip-flop at tt, 4 fF, at the least D-to-Q point of
# each data edge: each stage from the 50 % crossing of its input, the first
# n-latch stage from the later of its data input and CLK
proc kit::stage_table {figures} {
    set lines [list "The stage delays of tspc_hs__dff_1 at tt and 4 fF, at the skew of its least D-to-Q,\
        follow in ps, each from the 50 % point of the stage's input (the later of y1 and CLK for the first\
        n-latch stage)." "" ".. list-table::" "   :header-rows: 1" "" "   * - Data edge" "     - Input inverter" \
        "     - p-latch one" "     - p-latch two" "     - CLK after D" "     - n-latch one" "     - n-latch two" \
        "     - Output" "     - D to Q"]
    foreach edge {rise fall} {
        set times [dict create]
        foreach node {din x1 y1 x2 y2 q} {
            set key [list dff tspc_hs__dff_1 tt 4f.stage_${edge}_$node]
            if {![dict exists $figures $key]} {fail "the results hold no stage time of $node for the $edge of D"}
            dict set times $node [expr {[dict get $figures $key] * 1e12}]
        }
        set clock [expr {[dict get $figures [list dff tspc_hs__dff_1 tt 4f.d_to_q_skew_$edge]] * 1e12}]
        dict with times {
            set stages [list $din [expr {$x1 - $din}] [expr {$y1 - $x1}] $clock [expr {$x2 - max($y1, $clock)}] \
                [expr {$y2 - $x2}] [expr {$q - $y2}] $q]
        }
        lappend lines "   * - $edge"
        foreach value $stages {lappend lines [format "     - %.1f" $value]}
    }
    return $lines
}

# RST tables of the results of every corner and the text results of all
proc kit::report {out paths} {
    if {![llength $paths]} {fail "no results files"}
    set figures [dict create]
    set ratios [dict create]
    set checks {}
    set seconds [dict create]
    foreach path $paths {
        set results [read_results $path]
        set figures [dict merge $figures [dict get $results figures] [dict get $results points]]
        set ratios [dict merge $ratios [dict get $results ratios]]
        lappend checks {*}[dict get $results checks]
        set seconds [dict merge $seconds [dict get $results seconds]]
    }
    set corners {}
    foreach corner {tt ss ff} {
        if {[dict exists $seconds $corner]} {lappend corners $corner}
    }
    if {[llength $corners] != 3} {fail "the results cover [join $corners {, }], not tt, ss and ff"}
    if {![llength $checks]} {fail "the results hold no check of the kit cells against the kit's Liberty"}

    set lines [list ".. Written by benches/kit_compare.tcl -report; do not edit" ""]
    # Flip-flop pairs of the results, each with its D-to-Q ratio
    set flops {}
    dict for {pair spec} $kit::pairs {
        if {[dict get $spec kind] eq "flop" && [dict exists $ratios [list [ratio_name $pair dq_ratio] [lindex $corners 0] 4f]]} {
            lappend flops $pair
        }
    }
    lappend lines "The ratios of the specification's rows at each corner and load follow. The least D-to-Q\
        ratio of each flip-flop is taken at 4 and 20 fF times its drive, and dff_dq_ratio is the worst of\
        them. dff_energy_ratio is that of tspc_hs__dff_1." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - Load"
    foreach pair $flops {lappend lines "     - [short_name [dict get $kit::pairs $pair ours]]"}
    lappend lines "     - dff_dq_ratio" "     - dff_energy_ratio"
    foreach corner $corners {
        foreach tag {4f 20f} {
            lappend lines "   * - $corner" "     - [string map {f " fF"} $tag]"
            set found {}
            foreach pair $flops {
                set value [dict get $ratios [list [ratio_name $pair dq_ratio] $corner $tag]]
                lappend found [list $pair $value]
                lappend lines "     - [format %.3f $value]"
            }
            lappend lines "     - [format %.3f [lindex [measure::worst $found max] 1]]" \
                "     - [format %.3f [dict get $ratios [list dff_energy_ratio $corner $tag]]]"
        }
    }
    lappend lines ""
    set central [lmap pair {dff nlatch platch nand2} {
        if {![dict exists $figures [list $pair [dict get $kit::pairs $pair ours] [lindex $corners 0] area]]} continue
        set pair
    }]
    set others [lmap pair {dff2 dff4 dffr} {
        if {![dict exists $figures [list $pair [dict get $kit::pairs $pair ours] [lindex $corners 0] area]]} continue
        set pair
    }]
    foreach corner $corners {
        set values [dict get $char::corners $corner]
        lappend lines "Figures at $corner ([format %.2f [dict get $values vdd]] V, [dict get $values temp] C)\
            follow, from a run of [dict get $seconds $corner] s." ""
        lappend lines {*}[corner_table $figures $corner $central] ""
        if {[llength $others]} {
            lappend lines "The flip-flops of other drives and with reset follow at $corner, their loads\
                scaled by drive (the 4 fF rows are 8 fF for dff_2 and 16 fF for dff_4)." ""
            lappend lines {*}[corner_table $figures $corner $others] ""
        }
    }
    lappend lines {*}[stage_table $figures] ""
    lappend lines "The kit cells' figures at tt, 4 fF, against the kit's tt Liberty at the same slew and load follow." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Cell" "     - Figure" \
        "     - Bench, ps" "     - Liberty, ps" "     - Difference, %" "     - Verdict"
    foreach check $checks {
        lassign $check cell figure ours expected error verdict
        lappend lines "   * - [short_name $cell]" "     - $figure" "     - $ours" "     - $expected" \
            "     - $error" "     - $verdict"
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel

    set text [file rootname $out].txt
    set channel [open $text w]
    puts $channel "# Written by benches/kit_compare.tcl -report from [llength $paths] results files; do not edit"
    foreach path $paths {
        set source [open $path]
        puts -nonewline $channel [read $source]
        close $source
    }
    close $channel
}

# Figures of later runs against the committed text report: each ratio and
# figure within 1 % or 0.5 ps of the report's, every key on both sides.
# The later runs may cover fewer corners; the report's other corners are
# then left out.
proc kit::moved {committed later} {
    set limit [expr {max(0.01 * abs($committed), 0.5e-12)}]
    if {abs($later - $committed) <= $limit} {return ""}
    return "[format_value $later] against [format_value $committed]"
}

proc kit::compare {report paths} {
    set wanted {}
    if {[lindex $paths 0] eq "-cells"} {
        set wanted [lindex $paths 1]
        set paths [lrange $paths 2 end]
    }
    if {![llength $paths]} {fail "no results files to compare with $report"}
    set committed [read_results $report]
    if {[llength $wanted]} {
        set kept [dict keys [dict filter $kit::pairs script {pair spec} {expr {[dict get $spec ours] in $wanted}}]]
        if {![llength $kept]} {fail "no pair of $wanted"}
        dict set committed figures [dict filter [dict get $committed figures] script {name value} {
            expr {[lindex $name 0] in $kept}
        }]
        dict set committed ratios [dict filter [dict get $committed ratios] script {name value} {
            expr {[lsearch -exact [lmap pair $kept {ratio_name $pair dq_ratio}] [lindex $name 0]] >= 0
                  || [lsearch -exact [lmap pair $kept {ratio_name $pair energy_ratio}] [lindex $name 0]] >= 0}
        }]
    }
    set later [dict create figures {} ratios {}]
    set corners {}
    foreach path $paths {
        set results [read_results $path]
        foreach key {figures ratios} {
            dict set later $key [dict merge [dict get $later $key] [dict get $results $key]]
        }
        lappend corners {*}[dict keys [dict get $results seconds]]
    }
    set problems {}
    foreach key {figures ratios} corner_index {2 1} {
        set kept [dict filter [dict get $committed $key] script {name value} {
            expr {[lindex $name $corner_index] in $corners}
        }]
        lappend problems {*}[bench::differences $kept [dict get $later $key] $report kit::moved]
    }
    if {[llength $problems]} {
        fail "[llength $problems] differences:\n[join $problems \n]"
    }
    puts "kit_compare: [dict size [dict get $later figures]] figures and [dict size [dict get $later ratios]] ratios\
        agree with $report"
}

bench::entry kit $kit::self
