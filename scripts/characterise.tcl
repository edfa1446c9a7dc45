#------------------------------------------------------------------------------
# characterise.tcl
# Liberty timing, power and leakage of cells by ngspice
#------------------------------------------------------------------------------

# tclsh scripts/characterise.tcl [-corners "tt ss ff"] [-out build/lib] [-jobs N]
#     [-netlist build/extracted/{cell}.spice] [-library NAME]
#     [-max-transition reports/clock_race.txt | -clock-transition NS]
#     [-held-phase NS] CELL ...
# tclsh scripts/characterise.tcl -worker JOB

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder measure.tcl]
source [file join $script_folder ngspice.tcl]
source [file join $script_folder arcs.tcl]
source [file join $script_folder max_transition.tcl]

namespace eval char {
    # Corners of the kit's hs Liberty naming
    variable corners {
        tt {process tt vdd 1.80 temp 25  name tt_025C_1v80}
        ss {process ss vdd 1.60 temp 100 name ss_100C_1v60}
        ff {process ff vdd 1.95 temp -40 name ff_n40C_1v95}
    }

    # Table indices: slews in ns, loads in pF
    variable slews       {0.01 0.04 0.15 0.5 1.5}
    variable loads       {0.0005 0.002 0.007 0.02 0.06}
    variable data_slews  {0.01 0.15 1.5}
    variable clock_slews {0.01 0.1 0.5}

    # Thresholds of the kit, as fractions of VDD
    variable lower  0.2
    variable middle 0.5
    variable upper  0.8

    # Edges that only lead up to a measurement, the least time between them,
    # and the time that a constraint run lasts after its last edge
    variable quick_slew 0.05e-9
    variable step       1.0e-9
    variable light_load 0.0005
    variable resolve    2.0e-9

    # Constraint searches
    variable resolution   1e-12
    variable most_steps   12
    variable most_bracket 8
    variable push_out     0.10
    variable glitch       0.10
    variable far          1.5e-9

    # Held phase after a constraint's clock edge, in s, from the run's
    # -held-phase. Over a held phase only leakage moves the nodes, so its
    # runs take steps of up to 1 ns.
    variable held_phase {}
    variable held_step  1.0e-9

    # Largest internal time step; finer steps moved no delay by 1 ps
    variable max_step 40e-12

    variable self [file normalize [info script]]
}

#------------------------------------------------------------------------------
# Deck and stimulus
#------------------------------------------------------------------------------

proc char::node {port} {
    switch -- $port {
        VPWR - VPB {return vpwr}
        VGND - VNB {return vgnd}
        default    {return [string tolower $port]}
    }
}

# Port order of the netlist's subcircuit
proc char::ports {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "characterise: $netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Model lines of a process corner: the section of the kit's combined library
# without its legacy discrete models (RF, vpp capacitors, SONOS and SRAM).
# Those take about 9 s of the 9.5 s that ngspice spends loading the whole
# section, and no cell here uses them.
proc char::models {process {library ""}} {
    if {$library eq ""} {
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set inside 0
    set lines {}
    set continuous 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp -nocase "^\\.lib\\s+$process\\s*$" $line]
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            if {!$continuous} {error "characterise: $library section $process has no continuous models"}
            return $lines
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            if {[string match continuous/* $path]} {
                lappend lines ".include \"[file join [file dirname $library] $path]\""
                incr continuous
            } elseif {![regexp {^(corners|rescap)/} $path]} {
                error "characterise: $library section $process includes $path, which is not known here"
            }
        } elseif {[regexp {^\s*[^*\s]} $line]} {
            error "characterise: $library section $process has the line \"$line\", which is not known here"
        }
    }
    error "characterise: $library has no section $process"
}

proc char::deck {cell netlist corner} {
    variable corners
    set values [dict get $corners $corner]
    set spec [dict get $arcs::cells $cell]
    set lines [list "* $cell at $corner" \
        {*}[models [dict get $values process]] \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $values temp]" \
        ".option method=gear reltol=1e-3 trtol=0.05" \
        "vvpwr vpwr 0 [dict get $values vdd]" \
        "vvgnd vgnd 0 0"]
    foreach pin [dict get $spec inputs] {
        lappend lines "vin_[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $spec outputs] {
        lappend lines "cload_[node $pin] [node $pin] 0 1f"
    }
    set nodes {}
    foreach port [ports $netlist $cell] {lappend nodes [node $port]}
    lappend lines "xdut $nodes $cell" ".end"
    return [join $lines \n]
}

# Full ramp of an edge whose slew is measured between the lower and upper
# thresholds
proc char::ramp {slew} {
    variable lower
    variable upper
    return [expr {$slew / ($upper - $lower)}]
}

# PWL points of one input: its start level and edges {middle_time level slew}.
# With pulses set, an edge that starts before the one ahead has ended meets
# it at the crossing of the two ramps, so a pulse narrower than its ramps is
# a triangle whose width at the middle threshold is still the time between
# the two middles.
proc char::pwl {start edges vdd {pulses 0}} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    set last_begin -Inf
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time new slew
        if {$new == $level} continue
        set half [expr {[ramp $slew] / 2.0}]
        set begin [expr {$time - $half}]
        set end [expr {$time + $half}]
        if {$begin <= [lindex $points end-1]} {
            if {!$pulses || $begin <= $last_begin} {
                error "characterise: input edges overlap at $time"
            }

            # Crossing of the ramp ahead and this one
            set ahead_begin [lindex $points end-3]
            set ahead_end   [lindex $points end-1]
            set ahead_level [expr {[lindex $points end-2] / $vdd}]
            set ahead_ramp  [expr {$ahead_end - $ahead_begin}]
            set own_ramp    [expr {$end - $begin}]
            set apex [expr {(1.0 + $ahead_begin / $ahead_ramp + $begin / $own_ramp) / (1.0 / $ahead_ramp + 1.0 / $own_ramp)}]
            set peak [expr {$ahead_level + ($level - $ahead_level) * ($apex - $ahead_begin) / $ahead_ramp}]
            set points [lreplace $points end-1 end $apex [expr {$peak * $vdd}]]
            lappend points $end [expr {$new * $vdd}]
        } else {
            lappend points $begin [expr {$level * $vdd}] $end [expr {$new * $vdd}]
        }
        set level $new
        set last_begin $begin
    }
    return $points
}

# Input edges of a sequence: start levels, then one path change each step,
# then the measured changes {pin level time slew}. The step grows with the
# load so that each change has settled before the next.
proc char::edges {sequence measured load {scale 1}} {
    variable quick_slew
    set step [expr {max($char::step, [settle $load $scale])}]
    set edges [dict create]
    set time 0.0
    foreach change [dict get $sequence path] {
        set time [expr {$time + $step}]
        dict for {pin level} $change {
            dict lappend edges $pin [list $time $level $quick_slew]
        }
    }
    set origin [expr {$time + $step}]
    foreach change $measured {
        set origin [expr {max($origin, $time + $step + [ramp [lindex $change 3]] / 2.0)}]
    }
    foreach change $measured {
        lassign $change pin level at slew
        dict lappend edges $pin [list [expr {$origin + $at}] $level $slew]
    }
    return [list $edges $origin]
}

#------------------------------------------------------------------------------
# Transient runs
#------------------------------------------------------------------------------

# One transient. Returns a dict of waveforms by probe name (v:PIN for nodes,
# i:vpwr and i:PIN for source currents) and the time origin of the measured
# changes.
proc char::transient {session cell corner sequence measured load settle {max_step {}}} {
    variable corners
    if {$max_step eq ""} {set max_step $char::max_step}
    set spec [dict get $arcs::cells $cell]
    set vdd [dict get $corners $corner vdd]
    set scale [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1}]
    lassign [edges $sequence $measured $load $scale] edges origin

    set commands {}
    set last 0.0
    foreach pin [dict get $spec inputs] {
        set own [expr {[dict exists $edges $pin] ? [dict get $edges $pin] : {}}]
        set points [pwl [dict get $sequence start $pin] $own $vdd [dict exists $sequence pulse]]
        set last [expr {max($last, [lindex $points end-1])}]
        lappend commands "alter @vin_[node $pin]\[pwl\] = \[ $points \]"
    }
    foreach pin [dict get $spec outputs] {
        lappend commands "alter cload_[node $pin] = [expr {$load * 1e-12}]"
    }
    set stop [expr {$last + $settle}]
    set file [file join [dict get $session folder] wave.txt]
    file delete $file

    set probes {}
    set names {}
    foreach pin [dict get $spec outputs] {
        lappend probes "v([node $pin])"
        lappend names v:$pin
    }
    foreach pin [dict get $spec inputs] {
        lappend probes "v([node $pin])" "i(vin_[node $pin])"
        lappend names v:$pin i:$pin
    }
    lappend probes "i(vvpwr)"
    lappend names i:vpwr
    lappend commands "tran 1p $stop 0 $max_step" "wrdata wave.txt [join $probes]" "destroy all"
    ngspice::command $session [join $commands \n]

    set columns [ngspice::read_table $file [llength $probes]]
    set times [lindex $columns 0]
    if {[lindex $times end] < 0.999 * $stop} {
        error "characterise: the transient of $cell stopped at [lindex $times end] s"
    }
    set waves [dict create origin $origin]
    foreach name $names column [lrange $columns 1 end] {
        dict set waves $name [list $times $column]
    }
    return $waves
}

# Settling time after the last edge, by load over the cell's load scale
proc char::settle {load {scale 1}} {
    return [expr {0.6e-9 + $load / $scale * 1e-12 * 3.0e4}]
}

# Load axis of a cell, scaled for its drive
proc char::cell_loads {spec} {
    variable loads
    set scale [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1}]
    return [lmap load $loads {expr {$load * $scale}}]
}

# Level of an output at the end of a run, by the sequence's function
proc char::output_level {waves pin vdd} {
    set final [lindex [dict get $waves v:$pin] 1 end]
    if {$final > 0.9 * $vdd} {return 1}
    if {$final < 0.1 * $vdd} {return 0}
    return {}
}

# Energy drawn from VPWR between two times, in J
proc char::drawn {waves vdd from to} {
    return [expr {-$vdd * [measure::integral [dict get $waves i:vpwr] $from $to]}]
}

#------------------------------------------------------------------------------
# Delay tables
#------------------------------------------------------------------------------

# Delay, slew and internal energy of one arc edge over the slew and load
# grid. Each point keeps the slowest side state. Where the delay bends
# sharply along the slew axis, the geometric middles of the two intervals
# about the bend are added as rows, once.
proc char::delay_table {session cell corner arc edge} {
    variable slews
    variable loads
    set rows [dict create]
    foreach slew $slews {
        dict set rows $slew [delay_row $session $cell $corner $arc $edge $slew]
    }
    set delays [lmap slew $slews {dict get $rows $slew delay}]
    foreach slew [bend_points $slews $delays] {
        dict set rows $slew [delay_row $session $cell $corner $arc $edge $slew]
    }
    set result [dict create slews [lsort -real [dict keys $rows]]]
    foreach key {delay slew energy states} {
        dict set result $key [lmap slew [dict get $result slews] {dict get $rows $slew $key}]
    }
    return $result
}

# Bend of a table along its first axis: the largest departure of a middle
# point from the line through its neighbours, over the middle value plus a
# quarter of the slew and 2 ps (all in s). Returns the new slews (in ns) to
# add about every bend above the limit.
proc char::bend_points {slews rows {limit 0.1}} {
    if {[llength $slews] != [llength $rows] || [llength $slews] < 3} {
        error "characterise: a bend needs one row for each of at least three slews"
    }
    set added {}
    for {set index 1} {$index < [llength $slews] - 1} {incr index} {
        lassign [lrange $slews [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
        set sharpest 0.0
        foreach y0 [lindex $rows [expr {$index - 1}]] y1 [lindex $rows $index] y2 [lindex $rows [expr {$index + 1}]] {
            if {$y0 eq "" || $y1 eq "" || $y2 eq ""} {
                error "characterise: the rows about slew $x1 ns differ in length"
            }
            set line [expr {$y0 + ($y2 - $y0) * ($x1 - $x0) / ($x2 - $x0)}]
            set bend [expr {abs($y1 - $line) / (abs($y1) + $x1 * 1e-9 / 4.0 + 2e-12)}]
            set sharpest [expr {max($sharpest, $bend)}]
        }
        if {$sharpest > $limit} {
            foreach middle [list [expr {sqrt($x0 * $x1)}] [expr {sqrt($x1 * $x2)}]] {
                set middle [format %.3g $middle]
                if {$middle ni $added && $middle ni $slews} {lappend added $middle}
            }
        }
    }
    return [lsort -real $added]
}

# One row of a delay table: the slowest side state at each load
proc char::delay_row {session cell corner arc edge slew} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $arcs::cells $cell]
    set scale [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1}]
    set pin [dict get $arc pin]
    set row [dict create delay {} slew {} energy {} states {}]
    foreach load [cell_loads $spec] {
        set found {}
        set index 0
        foreach sequence [dict get $arc $edge] {
            set measured {}
            dict for {input level} [dict get $sequence event] {
                lappend measured [list $input $level 0.0 [expr {$slew * 1e-9}]]
            }
            set settle [expr {[settle $load $scale] + [ramp [expr {$slew * 1e-9}]]}]
            set waves [transient $session $cell $corner $sequence $measured $load $settle]
            set origin [dict get $waves origin]
            set begin [expr {$origin - [ramp [expr {$slew * 1e-9}]] / 2.0}]
            if {[catch {measure::edge [dict get $waves v:$pin] $edge $origin $vdd $begin} times]} {
                error "characterise: $cell [dict get $arc related] to $pin $edge at slew $slew ns, load $load pF: $times"
            }
            lassign $times delay transition
            set energy [drawn $waves $vdd $begin [lindex [dict get $waves v:$pin] 0 end]]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            lappend found [list [list $index $transition $energy] $delay]
            incr index
        }
        lassign [measure::worst $found max] chosen delay
        lassign $chosen index transition energy
        dict lappend row delay $delay
        dict lappend row slew $transition
        dict lappend row energy $energy
        dict lappend row states $index
    }
    return $row
}

#------------------------------------------------------------------------------
# Constraints
#------------------------------------------------------------------------------

# Changes of a constraint run at the searched value
proc char::constraint_changes {check type value data_slew clock_slew} {
    lassign [dict get $check data] data_pin data_level
    lassign [dict get $check clock] clock_pin clock_level
    if {[string match setup* $type] || [string match recovery* $type]} {
        set data_time [expr {-$value}]
    } else {
        set data_time $value
    }
    set offset [expr {$data_time < 0.0 ? -$data_time : 0.0}]
    return [list \
        [list $data_pin $data_level [expr {$data_time + $offset}] $data_slew] \
        [list $clock_pin $clock_level $offset $clock_slew]]
}

# Time just before the measured changes begin, where the output still has
# the level that it started the measurement with
proc char::reference_time {origin slew} {
    return [expr {$origin - [ramp $slew] / 2.0 - 10e-12}]
}

# Pass or fail of one constraint run
proc char::constraint_passes {session cell corner check type data_slew clock_slew nominal value} {
    variable corners
    variable resolve
    variable push_out
    variable glitch
    variable light_load
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $arcs::cells $cell]
    set pin [lindex [dict get $spec outputs] 0]
    set changes [constraint_changes $check $type $value $data_slew $clock_slew]
    # Near its limit a stage resolves slowly, so the run lasts long after
    set settle [expr {$resolve + [ramp [expr {max($data_slew, $clock_slew)}]]}]
    set waves [transient $session $cell $corner [dict get $check sequence] $changes $light_load $settle]
    set origin [dict get $waves origin]
    set wave [dict get $waves v:$pin]
    set criterion [dict get $check criterion]
    set reference [reference_time $origin [expr {max($data_slew, $clock_slew)}]]
    if {[lindex $criterion 0] eq "keeps"} {
        set before [measure::value_at $wave $reference]
        lassign [measure::extremes $wave $reference] low high
        set moved [expr {max($high - $before, $before - $low)}]
        if {$nominal eq ""} {return $moved}
        return [expr {$moved <= $nominal + $glitch * $vdd}]
    }
    set direction [dict get $check output]
    set from [expr {[lindex $criterion 1] eq "data" ? [lindex $changes 0 2] : [lindex $changes 1 2]}]
    if {[catch {measure::edge $wave $direction [expr {$origin + $from}] $vdd} times]} {
        return 0
    }
    if {$nominal eq ""} {return [lindex $times 0]}
    return [expr {[lindex $times 0] <= (1.0 + $push_out) * $nominal}]
}

# One constraint table: a bisection at each pair of data and clock slews and
# each start state, keeping the largest. Each search starts from the value
# of the same start state at the point before in its row, or at the start of
# the row before.
proc char::constraint_table {session cell corner constraint edge} {
    variable data_slews
    variable clock_slews
    set checks [dict get $constraint $edge]
    set guesses [lrepeat [llength $checks] {}]
    set firsts $guesses
    set values {}
    foreach data_slew $data_slews {
        set row {}
        set guesses $firsts
        foreach clock_slew $clock_slews {
            set found {}
            set index 0
            foreach check $checks {
                set value [constraint_point $session $cell $corner $constraint $check \
                    $data_slew $clock_slew [lindex $guesses $index]]
                lset guesses $index $value
                if {![llength $row]} {lset firsts $index $value}
                lappend found [list $index $value]
                incr index
            }
            lappend row [expr {[lindex [measure::worst $found max] 1] * 1e9}]
        }
        lappend values $row
    }
    return $values
}

# Bisection of one start state at one pair of slews, in s. The bracket is
# widened from the guess, or from zero with no guess.
proc char::constraint_point {session cell corner constraint check data_slew clock_slew guess} {
    variable far
    set type [dict get $constraint type]
    dict set check sequence [dict create start [dict get $check start] path [dict get $check path]]
    set data [expr {$data_slew * 1e-9}]
    set clock [expr {$clock_slew * 1e-9}]
    set nominal [constraint_passes $session $cell $corner $check $type $data $clock {} $far]
    if {$nominal eq "0" && [lindex [dict get $check criterion] 0] eq "arrives"} {
        error "$type fails even with the data change $far s away, at data slew $data_slew ns, clock slew $clock_slew ns"
    }
    set label "$type at data slew $data_slew ns, clock slew $clock_slew ns"
    set predicate [list char::constraint_passes $session $cell $corner $check $type $data $clock $nominal]
    set value [search $predicate $guess 0.0 $label]
    set holds [list char::constraint_holds $session $cell $corner $check $type $data $clock]
    return [held_search $holds $value $label]
}

# Bracket and bisection of a predicate that passes at larger values, from
# a guess or else from a start with a wider first step, in s
proc char::search {predicate guess start label} {
    variable resolution
    variable most_steps
    variable most_bracket
    set width [expr {$guess eq "" ? 50e-12 : 8e-12}]
    if {$guess ne ""} {set start $guess}
    if {[catch {
        lassign [measure::bracket $predicate $start $width 1 $most_bracket] passing failing
        measure::bisect $predicate $passing $failing $resolution $most_steps 1
    } value]} {
        error "$label: $value"
    }
    return $value
}

# Least value, from one that meets the criteria of the run's end, at which
# the output also holds through the held phases: the value itself where it
# holds, else a bracket widened upward from it and a bisection, in s
proc char::held_search {predicate value label} {
    variable resolution
    variable most_steps
    variable most_bracket
    if {[{*}$predicate $value]} {return $value}
    set failing $value
    set width 8e-12
    set used 1
    while 1 {
        set passing [expr {$failing + $width}]
        if {[{*}$predicate $passing]} break
        if {[incr used] > $most_bracket} {
            error "$label: the output does not hold through the held phase even at $passing s"
        }
        set failing $passing
        set width [expr {2 * $width}]
    }
    if {[catch {measure::bisect $predicate $passing $failing $resolution $most_steps 1} found]} {
        error "$label: $found"
    }
    return $found
}

# Fails unless a constraint sequence starts with one full clock cycle in its
# start state: two changes of the clock alone, away from its start level and
# back
proc char::steady_start {cell spec check} {
    if {![dict exists $spec clock]} {
        error "characterise: $cell has constraints but names no clock pin"
    }
    set clock [dict get $spec clock]
    set level [dict get $check start $clock]
    set path [dict get $check path]
    set cycle [list [dict create $clock [expr {!$level}]] [dict create $clock $level]]
    if {[llength $path] < 2 || [lindex $path 0] ne [lindex $cycle 0] || [lindex $path 1] ne [lindex $cycle 1]} {
        error "characterise: a constraint sequence of $cell starts with \"[lrange $path 0 1]\",\
            not a full cycle of $clock in its start state"
    }
}

#------------------------------------------------------------------------------
# Held phases
#------------------------------------------------------------------------------

# Held phases that follow a constraint's clock change before the cell takes
# new data. A flip-flop holds through the phase after its edge and the one
# after that. A latch holds through the phase after its closing edge, and
# after its opening edge through the open phase and the closed one.
proc char::held_phases {spec check} {
    if {![dict exists $spec storage]} {
        error "characterise: a cell with constraints needs a storage group"
    }
    set storage [dict get $spec storage]
    switch -- [lindex $storage 0] {
        ff {return 2}
        latch {}
        default {error "characterise: unknown storage [lindex $storage 0]"}
    }
    set enable [dict get [lrange $storage 1 end] enable]
    lassign [dict get $check clock] pin level
    if {$enable eq $pin} {
        return [expr {$level == 1 ? 2 : 1}]
    } elseif {$enable eq "!$pin"} {
        return [expr {$level == 0 ? 2 : 1}]
    }
    error "characterise: the latch enable $enable is not the clock pin $pin"
}

# Whether an output lies within the glitch share of VDD of a level at each
# of the given times
proc char::holds_at {wave times expected vdd} {
    variable glitch
    if {![llength $times]} {error "characterise: no time to judge the output at"}
    foreach time $times {
        if {abs([measure::value_at $wave $time] - $expected) > $glitch * $vdd} {
            return 0
        }
    }
    return 1
}

proc char::held_length {} {
    variable held_phase
    if {![string is double -strict $held_phase] || $held_phase <= 0.0} {
        error "characterise: no held phase is set for the constraint runs"
    }
    return $held_phase
}

# Pass or fail of one constraint run that lasts through the held phases
# after the clock change: the output must keep its old level, or hold the
# new one, at the end of each phase, where the next clock edge would start
proc char::constraint_holds {session cell corner check type data_slew clock_slew value} {
    variable corners
    variable held_step
    variable light_load
    set held [held_length]
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $arcs::cells $cell]
    set pin [lindex [dict get $spec outputs] 0]
    set changes [constraint_changes $check $type $value $data_slew $clock_slew]
    lassign [lindex $changes 1] clock_pin clock_level clock_time
    set phases [held_phases $spec $check]
    if {$phases == 2} {
        lappend changes [list $clock_pin [expr {!$clock_level}] [expr {$clock_time + $held}] $clock_slew]
    }
    set waves [transient $session $cell $corner [dict get $check sequence] $changes $light_load $held $held_step]
    set origin [dict get $waves origin]
    set wave [dict get $waves v:$pin]
    set times {}
    for {set phase 1} {$phase <= $phases} {incr phase} {
        lappend times [expr {$origin + $clock_time + $phase * $held - [ramp $clock_slew] / 2.0}]
    }
    if {[lindex [dict get $check criterion] 0] eq "keeps"} {
        set expected [measure::value_at $wave [reference_time $origin [expr {max($data_slew, $clock_slew)}]]]
    } else {
        set expected [expr {[dict get $check output] eq "rise" ? $vdd : 0.0}]
    }
    return [holds_at $wave $times $expected $vdd]
}

#------------------------------------------------------------------------------
# Pulse widths
#------------------------------------------------------------------------------

# Pass or fail of one pulse of the given width, measured between the middle
# crossings of its two edges: the output must have left its level by the
# end of the run, which lasts as long after the pulse as a constraint run
proc char::pulse_passes {session cell corner check slew width} {
    variable corners
    variable resolve
    variable glitch
    if {$width <= 0.0} {return 0}
    set vdd [dict get $corners $corner vdd]
    set pin [lindex [dict get $arcs::cells $cell outputs] 0]
    set waves [pulse_run $session $cell $corner $check $slew $width [expr {$resolve + [ramp $slew]}]]
    set wave [dict get $waves v:$pin]
    set before [measure::value_at $wave [reference_time [dict get $waves origin] $slew]]
    set after [lindex $wave 1 end]
    if {[dict get $check output] eq "fall"} {
        if {$before < (1.0 - $glitch) * $vdd} {
            error "characterise: $pin of $cell is at $before V, not high, before the pulse"
        }
        return [expr {$after < $glitch * $vdd}]
    }
    if {$before > $glitch * $vdd} {
        error "characterise: $pin of $cell is at $before V, not low, before the pulse"
    }
    return [expr {$after > (1.0 - $glitch) * $vdd}]
}

# One run of a pulse of the given width, lasting settle after its last edge
proc char::pulse_run {session cell corner check slew width settle {max_step {}}} {
    variable light_load
    lassign [dict get $check pulse] input level
    set changes [list [list $input $level 0.0 $slew] [list $input [expr {!$level}] $width $slew]]
    set sequence [dict create start [dict get $check start] path [dict get $check path] pulse 1]
    return [transient $session $cell $corner $sequence $changes $light_load $settle $max_step]
}

# Least pulse width of one start state at one slew, in s. The bracket is
# widened from the guess, or from 100 ps with no guess.
proc char::pulse_point {session cell corner check slew guess} {
    set inputs [dict get $arcs::cells $cell inputs]
    if {![dict exists $check pulse] || [llength [dict get $check pulse]] != 2
            || [lindex [dict get $check pulse] 0] ni $inputs || [lindex [dict get $check pulse] 1] ni {0 1}} {
        error "characterise: the pulse width check of $cell needs a pulse {INPUT 0|1}, not\
            \"[expr {[dict exists $check pulse] ? [dict get $check pulse] : ""}]\""
    }
    if {![dict exists $check output] || [dict get $check output] ni {rise fall}} {
        error "characterise: the pulse width check of $cell needs an output edge, rise or fall"
    }
    set label "min_pulse_width at slew $slew ns"
    set predicate [list char::pulse_passes $session $cell $corner $check [expr {$slew * 1e-9}]]
    set width [search $predicate $guess 100e-12 $label]
    set holds [list char::pulse_holds $session $cell $corner $check [expr {$slew * 1e-9}]]
    return [held_search $holds $width $label]
}

# Pass or fail of one pulse with the clock held for a held phase after it:
# the output must still lie at its new level at the end
proc char::pulse_holds {session cell corner check slew width} {
    variable corners
    variable held_step
    set held [held_length]
    set vdd [dict get $corners $corner vdd]
    set pin [lindex [dict get $arcs::cells $cell outputs] 0]
    set waves [pulse_run $session $cell $corner $check $slew $width $held $held_step]
    set expected [expr {[dict get $check output] eq "rise" ? $vdd : 0.0}]
    return [holds_at [dict get $waves v:$pin] [list [expr {[dict get $waves origin] + $width + $held}]] $expected $vdd]
}

# One pulse width table over the data slews, in ns: the largest over the
# start states at each slew, each search starting from its value at the
# slew before
proc char::pulse_table {session cell corner constraint edge} {
    variable data_slews
    set checks [dict get $constraint $edge]
    set guesses [lrepeat [llength $checks] {}]
    set values {}
    foreach slew $data_slews {
        set found {}
        set index 0
        foreach check $checks {
            set value [pulse_point $session $cell $corner $check $slew [lindex $guesses $index]]
            lset guesses $index $value
            lappend found [list $index $value]
            incr index
        }
        lappend values [expr {[lindex [measure::worst $found max] 1] * 1e9}]
    }
    return $values
}

#------------------------------------------------------------------------------
# Pin capacitance, input energy and leakage
#------------------------------------------------------------------------------

# Energy of each quiet edge of an input over the slew grid, the mean over the
# listed states; the outputs must not move. The pin capacitance comes from
# the charge of the input's edges at the second slew: of its switching edges
# where the cell lists them, as combinational cells do, since a gate input
# sees the Miller charge of its output, and of its quiet edges otherwise.
proc char::quiet_table {session cell corner pin edges} {
    variable slews
    set result [dict create]
    set quiet [expr {[llength [dict get $edges rise]] && [llength [dict get $edges fall]]}]
    if {$quiet} {
        foreach edge {rise fall} {
            set energies {}
            foreach slew $slews {
                lassign [input_edges $session $cell $corner $pin $edge [dict get $edges $edge] $slew 1] energy charge
                lappend energies $energy
                if {$slew == [lindex $slews 1]} {dict set result $edge charge $charge}
            }
            dict set result $edge energy $energies
        }
    }
    if {[dict exists $edges switching]} {
        foreach edge {rise fall} {
            set sequences [dict get $edges switching $edge]
            lassign [input_edges $session $cell $corner $pin $edge $sequences [lindex $slews 1] 0] energy charge
            dict set result $edge charge $charge
        }
    } elseif {!$quiet} {
        error "characterise: $cell $pin has neither quiet nor switching edges"
    }
    return $result
}

# Mean energy drawn from VPWR and charge into the pin over input edges at
# one slew. A quiet edge that moves the output is an error.
proc char::input_edges {session cell corner pin edge sequences slew quiet} {
    variable corners
    variable light_load
    set vdd [dict get $corners $corner vdd]
    set output [lindex [dict get $arcs::cells $cell outputs] 0]
    set total 0.0
    set charge 0.0
    foreach sequence $sequences {
        set measured {}
        dict for {input level} [dict get $sequence event] {
            lappend measured [list $input $level 0.0 [expr {$slew * 1e-9}]]
        }
        set ramp [ramp [expr {$slew * 1e-9}]]
        set waves [transient $session $cell $corner $sequence $measured $light_load [expr {$ramp + 1.0e-9}]]
        set origin [dict get $waves origin]
        set begin [expr {$origin - $ramp / 2.0}]
        set end [lindex [dict get $waves v:$output] 0 end]
        lassign [measure::extremes [dict get $waves v:$output] $begin] low high
        if {$quiet && $high - $low > 0.5 * $vdd} {
            error "characterise: $cell $pin $edge at slew $slew ns moves $output"
        }
        set total [expr {$total + [drawn $waves $vdd $begin $end]}]
        set charge [expr {$charge + abs([measure::integral [dict get $waves i:$pin] $begin $end])}]
    }
    set count [llength $sequences]
    return [list [expr {$total / $count}] [expr {$charge / $count}]]
}

# Leakage of a state: the mean power from VPWR over the second half of a
# 100 ms idle stretch, the DC balance that dynamic nodes reach only after
# tens of ms. A held state may be reached with either stored value (others),
# and its leakage is the mean over the runs whose outputs keep their level to
# the end, since a DC point that has flipped an output belongs to another
# state. Where every run flips, the mean over 20 to 50 ns after the last edge
# of the first run is taken instead, the end of the longest phase at a
# 10 MHz clock.
proc char::leakage_state {session cell corner state} {
    set held_runs {}
    set fallback {}
    foreach sequence [leakage_sequences $state] {
        lassign [leakage_run $session $cell $corner $sequence] kept watts phase_watts
        if {$kept} {
            lappend held_runs $watts
        } elseif {$fallback eq ""} {
            set fallback $phase_watts
        }
    }
    if {[llength $held_runs]} {
        return [expr {[tcl::mathop::+ {*}$held_runs] / [llength $held_runs]}]
    }
    return $fallback
}

# Sequences of a leakage state: its own, then the others listed with it
proc char::leakage_sequences {state} {
    set sequences [list [dict create start [dict get $state start] path [dict get $state path]]]
    if {[dict exists $state others]} {
        foreach other [dict get $state others] {
            lappend sequences [dict create start [dict get $other start] path [dict get $other path]]
        }
    }
    return $sequences
}

# One idle run: whether every output kept its level, the DC power and the
# power over 20 to 50 ns after the last edge, in W
proc char::leakage_run {session cell corner sequence} {
    variable corners
    variable light_load
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $arcs::cells $cell]
    set waves [transient $session $cell $corner $sequence {} $light_load 0.1 0.01]
    set held [expr {[dict get $waves origin] - $char::step + 50e-9}]
    set end [lindex [dict get $waves i:vpwr] 0 end]
    set kept 1
    foreach pin [dict get $spec outputs] {
        set wave [dict get $waves v:$pin]
        if {abs([lindex $wave 1 end] - [measure::value_at $wave $held]) > 0.5 * $vdd} {
            set kept 0
        }
    }
    return [list $kept \
        [expr {[drawn $waves $vdd [expr {$end - 0.05}] $end] / 0.05}] \
        [expr {[drawn $waves $vdd [expr {$held - 30e-9}] $held] / 30e-9}]]
}

#------------------------------------------------------------------------------
# Worker
#------------------------------------------------------------------------------

# A job is a dict: cell, corner, netlist, folder and tasks, each task a list
# {kind index}. The worker writes its results beside the job file.
proc char::work {job_file} {
    set channel [open $job_file]
    set job [read $channel]
    close $channel
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set spec [dict get $arcs::cells $cell]
    set char::held_phase [dict get $job held]
    set session [ngspice::start [dict get $job folder] [deck $cell [dict get $job netlist] $corner]]
    set results [dict create]
    try {
        foreach task [dict get $job tasks] {
            if {[catch {run_task $session $cell $corner $spec $task} result]} {
                error "$cell at $corner, $task: $result"
            }
            dict set results $task $result
        }
    } finally {
        ngspice::stop $session
    }
    set channel [open $job_file.result w]
    puts $channel $results
    close $channel
}

proc char::run_task {session cell corner spec task} {
    lassign $task kind index edge
    switch -- $kind {
        delay {
            set arc [lindex [dict get $spec delays] $index]
            return [delay_table $session $cell $corner $arc $edge]
        }
        constraint {
            set constraint [lindex [dict get $spec constraints] $index]
            foreach check [dict get $constraint $edge] {
                steady_start $cell $spec $check
            }
            if {[dict get $constraint type] eq "min_pulse_width"} {
                return [pulse_table $session $cell $corner $constraint $edge]
            }
            return [constraint_table $session $cell $corner $constraint $edge]
        }
        quiet {
            return [quiet_table $session $cell $corner $index [dict get $spec quiet $index]]
        }
        leakage {
            set state [lindex [dict get $spec leakage] $index]
            return [leakage_state $session $cell $corner $state]
        }
        default {error "characterise: unknown task $kind"}
    }
}

#------------------------------------------------------------------------------
# Jobs
#------------------------------------------------------------------------------

# Tasks of a cell, each with a rough count of transients for balancing
proc char::tasks {cell} {
    variable slews
    variable loads
    variable data_slews
    variable clock_slews
    set spec [dict get $arcs::cells $cell]
    set tasks {}
    set index 0
    foreach arc [dict get $spec delays] {
        foreach edge {rise fall} {
            if {[dict exists $arc $edge]} {
                set weight [expr {[llength $slews] * [llength $loads] * [llength [dict get $arc $edge]]}]
                lappend tasks [list [list delay $index $edge] $weight]
            }
        }
        incr index
    }
    set index 0
    foreach constraint [dict get $spec constraints] {
        foreach edge {rise fall} {
            if {[dict exists $constraint $edge]} {
                set count [expr {[dict get $constraint type] eq "min_pulse_width" ? 1 : [llength $clock_slews]}]
                set weight [expr {[llength $data_slews] * $count * 13 * [llength [dict get $constraint $edge]]}]
                lappend tasks [list [list constraint $index $edge] $weight]
            }
        }
        incr index
    }
    dict for {pin edges} [dict get $spec quiet] {
        set weight [expr {[llength $slews] * ([llength [dict get $edges rise]] + [llength [dict get $edges fall]])}]
        if {[dict exists $edges switching]} {incr weight 2}
        lappend tasks [list [list quiet $pin] $weight]
    }
    set index 0
    foreach state [dict get $spec leakage] {
        lappend tasks [list [list leakage $index] [llength [leakage_sequences $state]]]
        incr index
    }
    return $tasks
}

# Split each cell's tasks into parts of about the same count of transients
proc char::jobs {cells corner netlist_pattern folder part_size {held {}}} {
    set jobs {}
    foreach cell $cells {
        set netlist [string map [list \{cell\} $cell] $netlist_pattern]
        if {![file exists $netlist]} {
            error "characterise: no netlist $netlist"
        }
        set parts {}
        set tasks {}
        set weight 0
        foreach pair [lsort -integer -decreasing -index 1 [tasks $cell]] {
            lassign $pair task cost
            if {$weight > 0 && $weight + $cost > $part_size} {
                lappend parts [list $tasks $weight]
                set tasks {}
                set weight 0
            }
            lappend tasks $task
            incr weight $cost
        }
        lappend parts [list $tasks $weight]
        set number 0
        foreach part $parts {
            lassign $part tasks weight
            lappend jobs [dict create cell $cell corner $corner netlist $netlist weight $weight held $held \
                tasks $tasks folder [file normalize [file join $folder $corner $cell $number]]]
            incr number
        }
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a weight] - [dict get $b weight]}
    }}} $jobs]
}

# Run jobs, at most count at a time, each in its own tclsh and ngspice
proc char::run_jobs {jobs count} {
    variable running
    variable failures
    set running 0
    set failures {}
    set queue $jobs
    set results {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $count} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file mkdir [dict get $job folder]
            set job_file [file join [dict get $job folder] job.tcl]
            file delete $job_file.result
            set channel [open $job_file w]
            puts $channel $job
            close $channel
            set pipe [open [list | [info nameofexecutable] $char::self -worker $job_file 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list char::job_output $pipe $job_file]
            incr running
        }
        vwait char::running
    }
    if {[llength $failures]} {
        error "characterise: [llength $failures] job(s) failed:\n[join $failures \n]"
    }
    foreach job $jobs {
        set job_file [file join [dict get $job folder] job.tcl]
        set channel [open $job_file.result]
        set found [read $channel]
        close $channel
        dict set results [dict get $job folder] $found
    }
    return $results
}

proc char::job_output {pipe job_file} {
    variable running
    variable failures
    variable output
    append output($job_file) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} problem] || ![file exists $job_file.result]} {
        lappend failures "$job_file: [string trim $output($job_file)]"
    }
    unset output($job_file)
    incr running -1
}

#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

namespace eval char {
    variable data_transition 1.5
    variable source          "the netlists of signoff extract"
}

proc char::number {value} {
    return [format %.6g $value]
}

proc char::row {values} {
    set words {}
    foreach value $values {lappend words [number $value]}
    return "\"[join $words {, }]\""
}

# Table group lines at an indent
proc char::table {indent name template index_1 index_2 values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" "$pad    index_1 ([row $index_1]);"]
    if {[llength $index_2]} {
        lappend lines "$pad    index_2 ([row $index_2]);"
        set rows {}
        foreach values_row $values {lappend rows [row $values_row]}
        lappend lines "$pad    values ([join $rows ", \\\n$pad            "]);"
    } else {
        lappend lines "$pad    values ([row $values]);"
    }
    lappend lines "$pad\}"
    return $lines
}

proc char::scaled {rows factor} {
    set result {}
    foreach row $rows {
        set scaled_row {}
        foreach value $row {lappend scaled_row [expr {$value * $factor}]}
        lappend result $scaled_row
    }
    return $result
}

# Cell area from the width and height of its LEF SIZE
proc char::area {lef cell} {
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "characterise: $lef has no MACRO $cell"
    }
    set text [string range $text $start end]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "characterise: $lef has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

# CLK max_transition of each clocked cell, in ns: its least clock race margin
# from the report, or one figure for every cell where no report is given
proc char::clock_limits {cells report figure} {
    set clocked {}
    foreach cell $cells {
        if {[dict exists $arcs::cells $cell clock]} {lappend clocked $cell}
    }
    if {$report ne "" && $figure ne ""} {
        error "characterise: -max-transition and -clock-transition exclude each other"
    }
    set limits [dict create]
    if {$report ne ""} {
        set least [max_transition::read_report $report]
        foreach cell $clocked {
            if {![dict exists $least $cell]} {
                error "characterise: the clock race report $report has no margin of $cell"
            }
            dict set limits $cell [dict get $least $cell]
        }
    } elseif {$figure ne ""} {
        if {![string is double -strict $figure] || $figure <= 0} {
            error "characterise: -clock-transition \"$figure\" is not a positive number of ns"
        }
        foreach cell $clocked {dict set limits $cell $figure}
    } elseif {[llength $clocked]} {
        error "characterise: no -max-transition report names the CLK limit of [join $clocked {, }]"
    }
    return $limits
}

# Held phase in s from the -held-phase value in ns, which every cell with
# constraints needs
proc char::held_option {cells value} {
    set constrained {}
    foreach cell $cells {
        if {[llength [dict get $arcs::cells $cell constraints]]} {lappend constrained $cell}
    }
    if {$value eq ""} {
        if {[llength $constrained]} {
            error "characterise: no -held-phase gives the held phase of [join $constrained {, }]"
        }
        return {}
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "characterise: -held-phase \"$value\" is not a positive number of ns"
    }
    return [expr {$value * 1e-9}]
}

proc char::liberty {library corner cells results lef_pattern clock_limits} {
    variable corners
    variable slews
    variable loads
    variable data_slews
    variable clock_slews
    variable data_transition
    set values [dict get $corners $corner]
    set vdd [dict get $values vdd]
    set name ${library}__[dict get $values name]

    set lines [list \
        "/* $name: generated by scripts/characterise.tcl from $char::source; do not edit */" \
        "library ($name) \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process : 1;" \
        "    nom_temperature : [dict get $values temp];" \
        "    nom_voltage : $vdd;" \
        "    operating_conditions ([dict get $values name]) \{" \
        "        process : 1;" \
        "        temperature : [dict get $values temp];" \
        "        voltage : $vdd;" \
        "    \}" \
        "    default_operating_conditions : [dict get $values name];" \
        "    voltage_map (VPWR, $vdd);" \
        "    voltage_map (VPB, $vdd);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : $data_transition;" \
        "    lu_table_template (delay_5x5) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([row $slews]);" \
        "        index_2 ([row $loads]);" \
        "    \}" \
        "    lu_table_template (constraint_3x3) \{" \
        "        variable_1 : constrained_pin_transition;" \
        "        variable_2 : related_pin_transition;" \
        "        index_1 ([row $data_slews]);" \
        "        index_2 ([row $clock_slews]);" \
        "    \}" \
        "    power_lut_template (energy_5x5) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([row $slews]);" \
        "        index_2 ([row $loads]);" \
        "    \}" \
        "    power_lut_template (energy_5) \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1 ([row $slews]);" \
        "    \}"]

    # Pulse width template, only in libraries that use it
    set pulses 0
    foreach cell $cells {
        foreach constraint [dict get $arcs::cells $cell constraints] {
            if {[dict get $constraint type] eq "min_pulse_width"} {set pulses 1}
        }
    }
    if {$pulses} {
        lappend lines \
            "    lu_table_template (pulse_3) \{" \
            "        variable_1 : related_pin_transition;" \
            "        index_1 ([row $data_slews]);" \
            "    \}"
    }

    foreach cell $cells {
        lappend lines {*}[cell_lines $cell $corner [dict get $results $cell] \
            [string map [list \{cell\} $cell] $lef_pattern] $clock_limits]
    }
    lappend lines "\}"
    return [join $lines \n]
}

proc char::cell_lines {cell corner found lef clock_limits} {
    variable corners
    variable slews
    variable data_slews
    variable clock_slews
    variable data_transition
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $arcs::cells $cell]
    set loads [cell_loads $spec]
    set lines [list "    cell ($cell) \{" "        area : [number [area $lef $cell]];"]

    # Leakage, nW
    set total 0.0
    set index 0
    foreach state [dict get $spec leakage] {
        set watts [dict get $found [list leakage $index]]
        set total [expr {$total + $watts}]
        if {[dict get $state when] ne ""} {
            lappend lines "        leakage_power () \{" \
                "            when : \"[dict get $state when]\";" \
                "            value : [number [expr {$watts * 1e9}]];" \
                "        \}"
        }
        incr index
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / $index * 1e9}]];"

    # Supplies
    foreach {pin type} {VGND primary_ground VNB primary_ground VPB primary_power VPWR primary_power} {
        lappend lines "        pg_pin ($pin) \{" "            pg_type : $type;" "            voltage_name : $pin;" "        \}"
    }

    # Storage
    if {[dict exists $spec storage]} {
        set storage [dict get $spec storage]
        lappend lines "        [lindex $storage 0] (IQ, IQ_N) \{"
        foreach {key value} [lrange $storage 1 end] {
            lappend lines "            $key : \"$value\";"
        }
        lappend lines "        \}"
    }
    if {[dict exists $spec evaluation]} {
        lappend lines "        evaluation_inputs : \"[dict get $spec evaluation]\";"
    }

    # Inputs
    foreach pin [dict get $spec inputs] {
        set quiet [dict get $found [list quiet $pin]]
        set rise [expr {[dict get $quiet rise charge] / $vdd * 1e12}]
        set fall [expr {[dict get $quiet fall charge] / $vdd * 1e12}]
        lappend lines "        pin ($pin) \{" "            direction : input;"
        if {[dict exists $spec clock] && $pin eq [dict get $spec clock]} {
            if {![dict exists $clock_limits $cell]} {
                error "characterise: no CLK max_transition for $cell"
            }
            lappend lines "            clock : true;" "            max_transition : [dict get $clock_limits $cell];"
        } else {
            lappend lines "            max_transition : $data_transition;"
        }
        lappend lines \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;"
        if {[dict exists $quiet rise energy]} {
            lappend lines "            internal_power () \{"
            foreach edge {rise fall} {
                set energy [lindex [scaled [list [dict get $quiet $edge energy]] 1e12] 0]
                lappend lines {*}[table 16 ${edge}_power energy_5 $slews {} $energy]
            }
            lappend lines "            \}"
        }
        set index 0
        foreach constraint [dict get $spec constraints] {
            if {[dict get $constraint pin] eq $pin} {
                lappend lines "            timing () \{" \
                    "                related_pin : \"[dict get $constraint related]\";" \
                    "                timing_type : [dict get $constraint type];"
                foreach edge {rise fall} {
                    if {![dict exists $constraint $edge]} continue
                    set values [dict get $found [list constraint $index $edge]]
                    if {[dict get $constraint type] eq "min_pulse_width"} {
                        lappend lines {*}[table 16 ${edge}_constraint pulse_3 $data_slews {} $values]
                    } else {
                        lappend lines {*}[table 16 ${edge}_constraint constraint_3x3 $data_slews $clock_slews $values]
                    }
                }
                lappend lines "            \}"
            }
            incr index
        }
        lappend lines "        \}"
    }

    # Outputs
    foreach pin [dict get $spec outputs] {
        set function [expr {[dict exists $spec functions] ? [dict get $spec functions $pin] : "IQ"}]
        lappend lines "        pin ($pin) \{" "            direction : output;" "            function : \"$function\";" \
            "            max_capacitance : [number [lindex $loads end]];" \
            "            related_power_pin : VPWR;" "            related_ground_pin : VGND;"
        set index 0
        foreach arc [dict get $spec delays] {
            if {[dict get $arc pin] eq $pin} {
                lappend lines "            internal_power () \{" "                related_pin : \"[dict get $arc related]\";"
                if {[dict exists $arc when]} {
                    lappend lines "                when : \"[dict get $arc when]\";"
                }
                foreach edge {rise fall} {
                    if {[dict exists $arc $edge]} {
                        set table [dict get $found [list delay $index $edge]]
                        lappend lines {*}[table 16 ${edge}_power energy_5x5 [dict get $table slews] $loads \
                            [scaled [dict get $table energy] 1e12]]
                    }
                }
                lappend lines "            \}"
            }
            incr index
        }
        set index 0
        foreach arc [dict get $spec delays] {
            if {[dict get $arc pin] eq $pin} {
                lappend lines "            timing () \{" \
                    "                related_pin : \"[dict get $arc related]\";" \
                    "                timing_type : [dict get $arc type];"
                if {[dict exists $arc sense]} {
                    lappend lines "                timing_sense : [dict get $arc sense];"
                }
                if {[dict exists $arc when]} {
                    lappend lines "                when : \"[dict get $arc when]\";" \
                        "                sdf_cond : \"[dict get $arc when]\";"
                }
                foreach edge {rise fall} {
                    if {[dict exists $arc $edge]} {
                        set table [dict get $found [list delay $index $edge]]
                        set axis [dict get $table slews]
                        lappend lines {*}[table 16 cell_$edge delay_5x5 $axis $loads [scaled [dict get $table delay] 1e9]]
                        lappend lines {*}[table 16 ${edge}_transition delay_5x5 $axis $loads [scaled [dict get $table slew] 1e9]]
                    }
                }
                lappend lines "            \}"
            }
            incr index
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc char::main {arguments} {
    variable corners
    if {[lindex $arguments 0] eq "-worker"} {
        work [lindex $arguments 1]
        return
    }
    set options [dict create -corners {tt ss ff} -out build/lib -jobs 2 -library tspc_hs \
        -netlist build/extracted/{cell}.spice -lef lef/{cell}.lef -folder build/char -part 600 -source $char::source \
        -max-transition "" -clock-transition "" -held-phase ""]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || ![llength $arguments]} {
                error "characterise: unknown option or missing value: $word"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {error "characterise: no cell given"}
    set char::source [dict get $options -source]
    foreach cell $cells {
        if {![dict exists $arcs::cells $cell]} {error "characterise: no sequences for $cell"}
    }
    set clock_limits [clock_limits $cells [dict get $options -max-transition] [dict get $options -clock-transition]]
    set held [held_option $cells [dict get $options -held-phase]]
    set jobs {}
    foreach corner [dict get $options -corners] {
        if {![dict exists $corners $corner]} {error "characterise: unknown corner $corner"}
        lappend jobs {*}[jobs $cells $corner [dict get $options -netlist] [dict get $options -folder] \
            [dict get $options -part] $held]
    }
    set start [clock milliseconds]
    set results [run_jobs [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a weight] - [dict get $b weight]}
    }}} $jobs] [dict get $options -jobs]]
    file mkdir [dict get $options -out]
    foreach corner [dict get $options -corners] {
        set found [dict create]
        foreach job $jobs {
            if {[dict get $job corner] ne $corner} continue
            set cell [dict get $job cell]
            set part [dict get $results [dict get $job folder]]
            dict set found $cell [dict merge [expr {[dict exists $found $cell] ? [dict get $found $cell] : {}}] $part]
        }
        set name [dict get $options -library]__[dict get $corners $corner name]
        set channel [open [file join [dict get $options -out] $name.lib] w]
        puts $channel [liberty [dict get $options -library] $corner $cells $found [dict get $options -lef] $clock_limits]
        close $channel
    }
    puts "characterise: [llength $cells] cells at [llength [dict get $options -corners]] corners,\
          [llength $jobs] jobs, [expr {([clock milliseconds] - $start) / 1000}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq $char::self} {
    if {[catch {char::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
