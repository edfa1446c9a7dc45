#------------------------------------------------------------------------------
# verilog.tcl
# Behavioural Verilog models from the Liberty
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {

    # Power pins in the port order of the kit's models
    variable power_order {VPWR VGND VPB VNB}

    # Names that the models declare besides the pins
    variable internal {notifier notifier_seen enable data clock next_state clear spoiled}

    # Timing types by the entry they feed
    variable delay_types      {"" combinational combinational_rise combinational_fall rising_edge falling_edge clear}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling
                               recovery_rising recovery_falling removal_rising removal_falling min_pulse_width}

    proc fail {message} {
        return -code error -errorcode VERILOG "verilog: $message"
    }

    #--------------------------------------------------------------------------
    # Liberty expressions
    #--------------------------------------------------------------------------

    variable tokens   {}
    variable position 0
    variable text     ""
    variable names    {}

    # Verilog form of a Liberty expression over the given names. Liberty
    # binds ^ tighter than & while Verilog does the reverse, so every
    # operand that is itself a binary operation is put in parentheses.
    proc expression {source allowed} {
        variable tokens
        variable position
        variable text
        variable names
        set text     $source
        set names    $allowed
        set tokens   [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $source]
        set position 0
        if {![llength $tokens]} {
            fail "empty expression"
        }
        lassign [parse_or] kind result
        if {$position < [llength $tokens]} {
            fail "expression \"$text\": unexpected \"[lindex $tokens $position]\""
        }
        return $result
    }

    proc peek {} {
        variable tokens
        variable position
        return [lindex $tokens $position]
    }

    proc operand {node} {
        lassign $node kind result
        if {$kind eq "binary"} {
            return "($result)"
        }
        return $result
    }

    proc chain {nodes operator} {
        if {[llength $nodes] == 1} {
            return [lindex $nodes 0]
        }
        set parts {}
        foreach node $nodes {
            lappend parts [operand $node]
        }
        return [list binary [join $parts " $operator "]]
    }

    proc parse_or {} {
        variable position
        set nodes [list [parse_and]]
        while {[peek] in {| +}} {
            incr position
            lappend nodes [parse_and]
        }
        return [chain $nodes |]
    }

    # A space between two operands is an AND as well
    proc parse_and {} {
        variable position
        set nodes [list [parse_xor]]
        while {1} {
            set next [peek]
            if {$next in {& *}} {
                incr position
            } elseif {$next eq "" || $next in {| + ) ^ '}} {
                break
            }
            lappend nodes [parse_xor]
        }
        return [chain $nodes &]
    }

    proc parse_xor {} {
        variable position
        set nodes [list [parse_unary]]
        while {[peek] eq "^"} {
            incr position
            lappend nodes [parse_unary]
        }
        return [chain $nodes ^]
    }

    proc parse_unary {} {
        variable position
        variable text
        variable names
        set token [peek]
        incr position
        if {$token eq "!"} {
            set node [list atom "~[operand [parse_unary]]"]
        } elseif {$token eq "("} {
            set node [parse_or]
            if {[peek] ne ")"} {
                fail "expression \"$text\": \")\" expected"
            }
            incr position
        } elseif {$token in {0 1}} {
            set node [list atom "1'b$token"]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $names} {
                fail "expression \"$text\": $token is not a pin or state of the cell"
            }
            set node [list atom $token]
        } elseif {$token eq ""} {
            fail "expression \"$text\" ends early"
        } else {
            fail "expression \"$text\": unexpected \"$token\""
        }
        while {[peek] eq "'"} {
            incr position
            set node [list atom "~[operand $node]"]
        }
        return $node
    }

    #--------------------------------------------------------------------------
    # Timing entries
    #--------------------------------------------------------------------------

    # Middle grid point of a table, index (n - 1) / 2 from zero on each axis
    proc middle {table} {
        set i [expr {max([llength [dict get $table index_1]] - 1, 0) / 2}]
        set j [expr {max([llength [dict get $table index_2]] - 1, 0) / 2}]
        if {[llength [dict get $table index_2]]} {
            return [lindex [dict get $table values] $i $j]
        }
        return [lindex [dict get $table values] $i]
    }

    # Tables of one cell in one library, in ns, as key -> list of
    # {middle min max}. Keys are {delay PIN RELATED EDGE},
    # {setup|hold|recovery|removal PIN RELATED CLOCK_EDGE DATA_EDGE} and
    # {width PIN EDGE}.
    proc entries {library cell} {
        variable delay_types
        variable constraint_types
        set factor [liberty::ns_factor $library]
        set result {}
        foreach pin [liberty::groups $cell pin] {
            set name [lindex [dict get $pin name] 0]

            # Pulse widths given as pin attributes
            foreach {attribute edge} {min_pulse_width_high posedge min_pulse_width_low negedge} {
                set width [liberty::attribute $pin $attribute ""]
                if {$width ne ""} {
                    set width [expr {$width * $factor}]
                    dict lappend result [list width $name $edge] [list $width $width $width]
                }
            }

            foreach timing [liberty::groups $pin timing] {
                set type    [liberty::attribute $timing timing_type ""]
                set related [liberty::attribute $timing related_pin ""]
                set where   "[dict get $timing file]:[dict get $timing line]"
                if {$type in $delay_types} {
                    set kinds {cell_rise rise cell_fall fall}
                } elseif {$type in $constraint_types} {
                    set kinds {rise_constraint rise fall_constraint fall}
                } else {
                    fail "$where: timing_type $type of pin $name is not modelled"
                }
                if {$type ne "min_pulse_width" && $related eq ""} {
                    fail "$where: timing of pin $name has no related_pin"
                }

                set found 0
                foreach {kind edge} $kinds {
                    foreach group [liberty::groups $timing $kind] {
                        set table [liberty::table $group $library]
                        lassign [liberty::range $table] low high
                        set triple [list [expr {[middle $table] * $factor}] \
                            [expr {$low * $factor}] [expr {$high * $factor}]]
                        incr found
                        switch -glob -- $type {
                            setup_* - hold_* - recovery_* - removal_* {
                                lassign [split $type _] check clock
                                set clock_edge [expr {$clock eq "rising" ? "posedge" : "negedge"}]
                                foreach from $related {
                                    dict lappend result [list $check $name $from $clock_edge $edge] $triple
                                }
                            }
                            min_pulse_width {
                                set pulse [expr {$edge eq "rise" ? "posedge" : "negedge"}]
                                dict lappend result [list width $name $pulse] $triple
                            }
                            default {
                                foreach from $related {
                                    dict lappend result [list delay $name $from $edge] $triple
                                }
                            }
                        }
                    }
                }
                if {!$found} {
                    fail "$where: timing $type of pin $name has none of [join [dict keys $kinds] {, }]"
                }
            }
        }
        return $result
    }

    proc describe {key} {
        switch -- [lindex $key 0] {
            delay {
                lassign $key - pin related edge
                return "cell_$edge of $related to $pin"
            }
            setup - hold - recovery - removal {
                lassign $key check pin related clock_edge edge
                return "${edge}_constraint of $check, $pin to $clock_edge $related"
            }
            width {
                lassign $key - pin edge
                return "pulse width of $edge $pin"
            }
        }
    }

    # Range of the tables of keys in one library's entries, or {} if none
    proc span {entries keys} {
        set lows  {}
        set highs {}
        foreach key $keys {
            if {[dict exists $entries $key]} {
                foreach triple [dict get $entries $key] {
                    lappend lows  [lindex $triple 1]
                    lappend highs [lindex $triple 2]
                }
            }
        }
        if {![llength $lows]} {
            return {}
        }
        return [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
    }

    # Range that a value of the keys' tables must lie in: the part that the
    # ranges of all libraries share, or where they share none, the range of
    # all of them together. Returns low, high, whether they overlap, and the
    # libraries that set the low and the high end.
    proc bounds {keys sets names} {
        set low   ""
        set high  ""
        set lows  {}
        set highs {}
        foreach entries $sets name $names {
            set range [span $entries $keys]
            if {![llength $range]} {
                fail "library $name has no [describe [lindex $keys 0]]"
            }
            lassign $range lib_low lib_high
            if {$low eq "" || $lib_low > $low} {
                set low      $lib_low
                set low_name $name
            }
            if {$high eq "" || $lib_high < $high} {
                set high      $lib_high
                set high_name $name
            }
            lappend lows  $lib_low
            lappend highs $lib_high
        }
        if {$low <= $high} {
            return [list $low $high 1 $low_name $high_name]
        }
        return [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs] 0 "" ""]
    }

    # Value of an entry made of the tables of keys: the largest middle of the
    # first library, moved into the bounds. Returns the value, the bounds and
    # a note when the value was moved or the ranges do not overlap.
    proc settle {keys sets names} {
        set middles {}
        foreach key $keys {
            if {[dict exists [lindex $sets 0] $key]} {
                foreach triple [dict get [lindex $sets 0] $key] {
                    lappend middles [lindex $triple 0]
                }
            }
        }
        set value [tcl::mathfunc::max {*}$middles]
        lassign [bounds $keys $sets $names] low high overlap low_name high_name

        set note ""
        if {!$overlap} {
            set note "ranges of the libraries do not overlap"
        } elseif {$value < $low} {
            set value $low
            set note  "raised to the minimum of $low_name"
        } elseif {$value > $high} {
            set value $high
            set note  "lowered to the maximum of $high_name"
        }
        return [list $value $low $high $note]
    }

    # Whether value lies inside the bounds of the keys' tables
    proc inside {value keys sets names} {
        lassign [bounds $keys $sets $names] low high
        return [expr {$value >= $low && $value <= $high}]
    }

    # Value in ns to the ps, with more digits where rounding would leave the range
    proc number {value low high} {
        set text [format %.3f $value]
        if {$text < $low || $text > $high} {
            set text [format %.12g $value]
        }
        return $text
    }

    #--------------------------------------------------------------------------
    # Specify block
    #--------------------------------------------------------------------------

    # Rows {path value comment} of the path delays of one cell, then rows
    # {check "" comment} of its timing checks
    proc specify {sets names} {
        set first  [lindex $sets 0]
        set result {}

        # Path delays, one per pin pair
        set pairs {}
        foreach key [dict keys $first] {
            if {[lindex $key 0] eq "delay" && [lrange $key 1 2] ni $pairs} {
                lappend pairs [lrange $key 1 2]
            }
        }
        foreach pair $pairs {
            lassign $pair pin related
            set both   [list [list delay $pin $related rise] [list delay $pin $related fall]]
            set values {}
            set notes  {}
            foreach key $both edge {rise fall} {
                if {[dict exists $first $key]} {
                    lassign [settle [list $key] $sets $names] value low high note
                    dict set values $edge [number $value $low $high]
                    if {$note ne ""} {
                        lappend notes "$edge: $note"
                    }
                }
            }
            foreach {edge other} {rise fall fall rise} {
                if {![dict exists $values $edge]} {
                    set value [dict get $values $other]
                    if {![inside $value $both $sets $names]} {
                        fail "cell_$edge of $related to $pin is missing, and the cell_$other value\
                            $value lies outside the delay tables of the pair in some library"
                    }
                    dict set values $edge $value
                    lappend notes "$edge: $other value, no cell_$edge table"
                }
            }
            lappend result [list "($related => $pin)" \
                "= ([dict get $values rise], [dict get $values fall]);" [join $notes "; "]]
        }

        # Setup and hold, one check per clock edge, or per data edge where
        # the two data edges differ in the checks that they have
        set arcs {}
        foreach key [dict keys $first] {
            if {[lindex $key 0] in {setup hold} && [lrange $key 1 3] ni $arcs} {
                lappend arcs [lrange $key 1 3]
            }
        }
        foreach arc $arcs {
            lassign $arc pin related clock_edge
            set edges {}
            foreach check {setup hold} {
                set present {}
                foreach edge {rise fall} {
                    if {[dict exists $first [list $check {*}$arc $edge]]} {
                        lappend present $edge
                    }
                }
                dict set edges $check $present
            }
            if {[dict get $edges setup] in {{} {rise fall}} && [dict get $edges hold] in {{} {rise fall}}} {
                set groups {{rise fall}}
            } else {
                set groups {rise fall}
            }

            foreach group $groups {
                set data $pin
                if {[llength $group] == 1} {
                    set data "[expr {$group eq "rise" ? "posedge" : "negedge"}] $pin"
                }
                set limits {}
                set notes  {}
                foreach check {setup hold} {
                    set keys {}
                    foreach edge $group {
                        if {$edge in [dict get $edges $check]} {
                            lappend keys [list $check {*}$arc $edge]
                        }
                    }
                    if {[llength $keys]} {
                        lassign [settle $keys $sets $names] value low high note
                        dict set limits $check [number $value $low $high]
                        if {$note ne ""} {
                            lappend notes "$check: $note"
                        }
                    }
                }
                set reference "$clock_edge $related"
                if {[dict exists $limits setup] && [dict exists $limits hold]} {
                    set line "\$setuphold($reference, $data, [dict get $limits setup], [dict get $limits hold], notifier);"
                } elseif {[dict exists $limits setup]} {
                    set line "\$setup($data, $reference, [dict get $limits setup], notifier);"
                } elseif {[dict exists $limits hold]} {
                    set line "\$hold($reference, $data, [dict get $limits hold], notifier);"
                } else {
                    continue
                }
                lappend result [list $line "" [join $notes "; "]]
            }
        }

        # Recovery and removal, one check per edge of the released pin
        set releases {}
        foreach key [dict keys $first] {
            if {[lindex $key 0] in {recovery removal} && [lrange $key 1 4] ni $releases} {
                lappend releases [lrange $key 1 4]
            }
        }
        foreach release $releases {
            lassign $release pin related clock_edge edge
            set limits {}
            set notes  {}
            foreach check {recovery removal} {
                set key [list $check {*}$release]
                if {[dict exists $first $key]} {
                    lassign [settle [list $key] $sets $names] value low high note
                    dict set limits $check [number $value $low $high]
                    if {$note ne ""} {
                        lappend notes "$check: $note"
                    }
                }
            }
            set reference "[expr {$edge eq "rise" ? "posedge" : "negedge"}] $pin"
            set clock "$clock_edge $related"
            if {[dict exists $limits recovery] && [dict exists $limits removal]} {
                set line "\$recrem($reference, $clock, [dict get $limits recovery], [dict get $limits removal], notifier);"
            } elseif {[dict exists $limits recovery]} {
                set line "\$recovery($reference, $clock, [dict get $limits recovery], notifier);"
            } else {
                set line "\$removal($reference, $clock, [dict get $limits removal], notifier);"
            }
            lappend result [list $line "" [join $notes "; "]]
        }

        # Pulse widths
        foreach key [dict keys $first] {
            if {[lindex $key 0] eq "width"} {
                lassign $key - pin edge
                lassign [settle [list $key] $sets $names] value low high note
                lappend result [list "\$width($edge $pin, [number $value $low $high], 0, notifier);" "" $note]
            }
        }
        return $result
    }

    #--------------------------------------------------------------------------
    # Modules
    #--------------------------------------------------------------------------

    # Lines padded so that the word after the first column lines up
    proc columns {rows {indent "    "}} {
        set width 0
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row 0]])}]
        }
        set result {}
        foreach row $rows {
            lassign $row left right comment
            set line "$indent[format %-*s $width $left]"
            if {$right ne ""} {
                append line " $right"
            }
            set line [string trimright $line]
            if {$comment ne ""} {
                append line "  // $comment"
            }
            lappend result $line
        }
        return $result
    }

    # Module of one cell; cells holds the cell of each library, the first
    # one giving the function
    proc module {libraries cells names} {
        variable power_order
        variable internal
        set cell  [lindex $cells 0]
        set name  [lindex [dict get $cell name] 0]
        set where "[dict get $cell file]:[dict get $cell line]"

        # Pins and state
        set signals    {}
        set directions {}
        set power      {}
        set state      {}
        foreach group [dict get $cell groups] {
            set type [dict get $group type]
            switch -- $type {
                pin {
                    set pin       [lindex [dict get $group name] 0]
                    set direction [liberty::attribute $group direction ""]
                    if {$direction ni {input output inout}} {
                        fail "$where: pin $pin of $name has direction \"$direction\""
                    }
                    if {[liberty::attribute $group three_state ""] ne ""} {
                        fail "$where: three-state pin $pin of $name is not modelled"
                    }
                    lappend signals $pin
                    dict set directions $pin $direction
                }
                pg_pin {
                    lappend power [lindex [dict get $group name] 0]
                }
                ff - latch {
                    if {[llength $state]} {
                        fail "$where: $name has more than one ff or latch group"
                    }
                    set state $group
                }
                bus - bundle - statetable - ff_bank - latch_bank {
                    fail "$where: $type of $name is not modelled"
                }
            }
        }
        foreach pin $signals {
            if {$pin in $internal} {
                fail "$where: pin $pin of $name has the name of a model signal"
            }
        }
        set ordered {}
        foreach pin $power_order {
            if {$pin in $power} {
                lappend ordered $pin
            }
        }
        foreach pin $power {
            if {$pin ni $ordered} {
                lappend ordered $pin
            }
        }
        set power $ordered

        set inputs {}
        foreach pin $signals {
            if {[dict get $directions $pin] ne "output"} {
                lappend inputs $pin
            }
        }

        # State variables and the expressions of the ff or latch group
        set variables {}
        set kind      ""
        if {[llength $state]} {
            set kind      [dict get $state type]
            set variables [dict get $state name]
            lassign $variables variable inverted
            set required [expr {$kind eq "ff" ? {clocked_on next_state} : {enable data_in}}]
            set optional [expr {$kind eq "ff" ? {clear} : {}}]
            dict for {key value} [dict get $state attributes] {
                if {$key ni $required && $key ni $optional} {
                    fail "$where: $key of the $kind group of $name is not modelled"
                }
            }
            set drives {}
            foreach key $required {
                set source [liberty::attribute $state $key]
                dict set drives $key [expression $source $inputs]
            }
            foreach key $optional {
                set source [liberty::attribute $state $key ""]
                if {$source ne ""} {
                    dict set drives $key [expression $source $inputs]
                }
            }
            foreach variable_name $variables {
                if {$variable_name in $signals || $variable_name in $internal} {
                    fail "$where: state $variable_name of $name has the name of a pin or model signal"
                }
            }
        }

        # Evaluation inputs
        set evaluation [regexp -all -inline {[^\s,]+} [liberty::attribute $cell evaluation_inputs ""]]
        if {[llength $evaluation] && $kind ne "latch"} {
            fail "$where: evaluation_inputs of $name need a latch group"
        }
        foreach pin $evaluation {
            if {$pin ni $inputs} {
                fail "$where: evaluation input $pin of $name is not an input pin"
            }
        }

        # Output functions
        set assigns       {}
        set uses_inverted 0
        foreach pin $signals {
            if {[dict get $directions $pin] eq "input"} continue
            set group    [lindex [liberty::groups $cell pin $pin] 0]
            set function [liberty::attribute $group function ""]
            if {$function eq ""} {
                fail "$where: output $pin of $name has no function"
            }
            set result [expression $function [concat $inputs $variables]]
            if {[llength $variables] > 1 && [regexp "\\m[lindex $variables 1]\\M" $result]} {
                set uses_inverted 1
            }
            lappend assigns [list "assign $pin" "= $result;"]
        }

        # Timing
        set sets {}
        foreach copy $cells library $libraries {
            lappend sets [entries $library $copy]
        }
        foreach key [dict keys [lindex $sets 0]] {
            if {[lindex $key 0] in {delay setup hold recovery removal} && [lindex $key 2] ni $signals} {
                fail "$where: [describe $key] names a pin that $name lacks"
            }
        }
        set timing [specify $sets $names]
        set paths  {}
        set checks {}
        foreach row $timing {
            if {[string match "\$*" [lindex $row 0]]} {
                lappend checks $row
            } else {
                lappend paths $row
            }
        }
        if {[llength $checks] && $kind eq ""} {
            fail "$where: $name has timing checks but no ff or latch group"
        }

        # Header and ports
        set lines [list "`celldefine" "module $name ("]
        set count [llength $signals]
        foreach pin $signals {
            incr count -1
            lappend lines "    $pin[expr {$count ? "," : ""}]"
        }
        if {[llength $power]} {
            lappend lines "`ifdef USE_POWER_PINS"
            set count [llength $power]
            set lead  [expr {[llength $signals] ? "  , " : "    "}]
            foreach pin $power {
                incr count -1
                lappend lines "$lead$pin[expr {$count ? "," : ""}]"
                set lead "    "
            }
            lappend lines "`endif"
        }
        lappend lines ");" ""
        foreach pin $signals {
            lappend lines [format "    %-6s wire %s;" [dict get $directions $pin] $pin]
        }
        if {[llength $power]} {
            lappend lines "`ifdef USE_POWER_PINS"
            foreach pin $power {
                lappend lines [format "    %-6s wire %s;" inout $pin]
            }
            lappend lines "`endif"
        }

        # State
        if {$kind ne ""} {
            lappend lines "" "    // State"
            set registers [list $variable notifier notifier_seen]
            if {[llength $evaluation]} {
                lappend registers "spoiled = 1'b0"
            }
            foreach register $registers {
                lappend lines "    reg  $register;"
            }
            set wires {}
            if {$uses_inverted} {
                lappend wires [list $inverted "= ~$variable;"]
            }
            if {$kind eq "ff"} {
                lappend wires [list clock "= [dict get $drives clocked_on];"]
                lappend wires [list next_state "= [dict get $drives next_state];"]
                if {[dict exists $drives clear]} {
                    lappend wires [list clear "= [dict get $drives clear];"]
                }
            } else {
                lappend wires [list enable "= [dict get $drives enable];"]
                lappend wires [list data "= [dict get $drives data_in];"]
            }
            lappend lines {*}[columns $wires "    wire "]
        }

        # Evaluation inputs
        if {[llength $evaluation]} {
            set events {}
            foreach pin $evaluation {
                lappend events "negedge $pin"
            }
            lappend lines "" \
                "    // Evaluation inputs: a fall while the latch is open leaves the state" \
                "    // unknown until the latch opens again" \
                "    always @([join $events " or "])" \
                "        if (enable === 1'b1) spoiled = 1'b1;" \
                "    always @(posedge enable)" \
                "        spoiled = 1'b0;"
        }

        # Register or latch
        if {$kind eq "ff" && [dict exists $drives clear]} {
            lappend lines "" "    // Register with asynchronous clear" \
                "    always @(posedge clock or posedge clear or posedge notifier or negedge notifier)" \
                "        if (notifier !== notifier_seen) begin" \
                "            notifier_seen = notifier;" \
                "            $variable <= 1'bx;" \
                "        end else if (clear === 1'b1)" \
                "            $variable <= 1'b0;" \
                "        else if (clear !== 1'b0)" \
                "            $variable <= 1'bx;" \
                "        else" \
                "            $variable <= next_state;"
        } elseif {$kind eq "ff"} {
            lappend lines "" "    // Register" \
                "    always @(posedge clock or posedge notifier or negedge notifier)" \
                "        if (notifier !== notifier_seen) begin" \
                "            notifier_seen = notifier;" \
                "            $variable <= 1'bx;" \
                "        end else" \
                "            $variable <= next_state;"
        } elseif {$kind eq "latch"} {
            set events [list enable data notifier]
            set open   "data"
            if {[llength $evaluation]} {
                lappend events spoiled
                set open "spoiled ? 1'bx : data"
            }
            lappend lines "" "    // Latch" \
                "    always @([join $events " or "])" \
                "        if (notifier !== notifier_seen) begin" \
                "            notifier_seen = notifier;" \
                "            $variable <= 1'bx;" \
                "        end else if (enable === 1'b1)" \
                "            $variable <= $open;" \
                "        else if (enable !== 1'b0 && $variable !== data)" \
                "            $variable <= 1'bx;"
        }

        # Outputs and timing
        lappend lines "" "    // Outputs" {*}[columns $assigns]
        if {[llength $timing]} {
            lappend lines "" "    specify" {*}[columns $paths "        "] \
                {*}[columns $checks "        "] "    endspecify"
        }
        lappend lines "endmodule" "`endcelldefine"
        return [join $lines \n]
    }

    #--------------------------------------------------------------------------
    # File
    #--------------------------------------------------------------------------

    proc header {output paths names} {
        set rows {}
        foreach path $paths name $names {
            lappend rows [list "$name " [file tail $path]]
        }
        set lines [list \
            "//[string repeat - 78]" \
            "// [file tail $output]" \
            "// Generated by scripts/verilog.tcl; do not edit by hand" \
            "//[string repeat - 78]" \
            "" \
            "// Liberty, the first giving the functions and all giving the value ranges:"]
        foreach line [columns $rows "//   "] {
            lappend lines $line
        }
        lappend lines \
            "//" \
            "// Delays and timing-check limits are in ns. Each is the value of the first" \
            "// library's table at its middle grid point, index (n - 1) / 2 from zero on" \
            "// each axis, and the largest such value where several tables feed it. It" \
            "// must lie inside the range that the tables of the entry span in every" \
            "// library, and a value outside is moved to the nearest end. Where those" \
            "// ranges share no part, the value only has to lie inside all of them" \
            "// together, as the first library's value does, and its line says so. A" \
            "// delay arc with one table gives the other edge the same value only where" \
            "// that value meets the same rule for every delay table of the pin pair." \
            "" \
            "`timescale 1ns/1ps" \
            "`default_nettype none"
        return [join $lines \n]
    }

    # Text of the Verilog file for the Liberty files in paths
    proc generate {paths output} {
        set libraries {}
        set names     {}
        foreach path $paths {
            set library [liberty::read $path]
            lappend libraries $library
            lappend names [lindex [dict get $library name] 0]
        }

        set parts [list [header $output $paths $names]]
        set cells [liberty::cells [lindex $libraries 0]]
        if {![llength $cells]} {
            fail "[lindex $paths 0] has no cells"
        }
        foreach cell $cells {
            set name   [lindex [dict get $cell name] 0]
            set copies {}
            foreach library $libraries {
                lappend copies [liberty::cell $library $name]
            }
            lappend parts [module $libraries $copies $names]
        }
        lappend parts "`default_nettype wire"
        return "[join $parts \n\n]\n"
    }

    proc usage {} {
        return "usage: tclsh scripts/verilog.tcl -lib LIB ?-lib LIB ...? -out FILE"
    }

    proc main {arguments} {
        set paths  {}
        set output ""
        while {[llength $arguments]} {
            set arguments [lassign $arguments option]
            if {$option ni {-lib -out} || ![llength $arguments]} {
                puts stderr [usage]
                exit 2
            }
            set arguments [lassign $arguments value]
            if {$option eq "-lib"} {
                lappend paths $value
            } else {
                set output $value
            }
        }
        if {![llength $paths] || $output eq ""} {
            puts stderr [usage]
            exit 2
        }

        if {[catch {generate $paths $output} text]} {
            puts stderr $text
            exit 1
        }
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
        puts "verilog: wrote $output from [llength $paths] Liberty files"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    verilog::main $argv
}
