#------------------------------------------------------------------------------
# liberty.tcl
# Liberty reader, table access and lookup
#------------------------------------------------------------------------------

namespace eval liberty {

    # Tokens: quoted string, comment, continuation, newline, punctuation,
    # word, and any other single character, which is always an error
    variable pattern {"[^"\\\n]*(?:\\.[^"\\\n]*)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\\r?\n|\n|[{}();:,]|[^\s{}();:,"\\/]+|\S}

    # Token classes by first character. Tcl compiles a switch only when its
    # patterns are plain words; one with backslash patterns runs interpreted
    # and makes the reader several times slower.
    variable classes [dict create "\n" newline "\\" backslash / slash "\"" quote \
        "\{" punctuation "\}" punctuation ( punctuation ) punctuation \
        ";" punctuation : punctuation , punctuation]

    # Line continuations inside a string
    variable joins [list "\\\r\n" "" "\\\n" ""]

    # Factors from a library time_unit to ns
    variable time_units {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1.0 1us 1000.0}

    proc fail {path line message} {
        return -code error -errorcode [list LIBERTY $path $line] "liberty: $path:$line: $message"
    }

    # Library group of a Liberty file, as a tree of group dicts
    proc read {path} {
        variable pattern
        variable classes
        variable joins
        if {[catch {open $path} channel]} {
            return -code error -errorcode [list LIBERTY $path 0] "liberty: cannot read $path: $channel"
        }
        set text [::read $channel]
        close $channel

        # Parser state: line, state of the statement, its key, the line of
        # the key, its value or arguments, and whether a line has ended since
        # the value, which ends a statement without its semicolon
        set line      1
        set state     start
        set key       ""
        set key_line  0
        set value     ""
        set arguments {}
        set broken    0

        # Open groups; the current one lives in the variables below
        set stack      {}
        set type       ""
        set name       {}
        set attributes {}
        set complex    {}
        set groups     {}
        set group_line 0
        set top        {}

        foreach token [regexp -all -inline -- $pattern $text] {

            # Token kind, by its first character
            set first [string index $token 0]
            if {[dict exists $classes $first]} {
                set class [dict get $classes $first]
            } else {
                set class word
            }
            switch -- $class {
                newline {
                    incr line
                    set broken 1
                    continue
                }
                backslash {
                    if {[string length $token] == 1} {
                        fail $path $line "backslash that does not end the line"
                    }
                    incr line
                    continue
                }
                slash {
                    if {[string length $token] == 1} {
                        fail $path $line "comment without closing */, or a stray /"
                    }
                    incr line [regexp -all {\n} $token]
                    continue
                }
                quote {
                    if {[string length $token] == 1} {
                        fail $path $line "string without closing quote"
                    }
                    set kind  value
                    set count [regexp -all {\n} $token]
                    set token [string map $joins [string range $token 1 end-1]]
                }
                punctuation {
                    set kind  $token
                    set count 0
                }
                word {
                    set kind  value
                    set count 0
                }
            }

            # Statements closed by a line end or a closing brace
            if {$state eq "simple" && ($kind eq "\}" || ($kind eq "value" && $broken))} {
                dict set attributes $key $value
                set state start
            } elseif {$state eq "complex" && ($kind eq "\}" || ($kind eq "value" && $broken))} {
                lappend complex [list $key $arguments]
                set state start
            }

            switch -- $state {
                start {
                    if {$kind eq "value"} {
                        set key      $token
                        set key_line $line
                        set state    key
                    } elseif {$kind eq "\}"} {
                        if {![llength $stack]} {
                            fail $path $line "closing brace without an open group"
                        }
                        set group [dict create type $type name $name attributes $attributes \
                            complex $complex groups $groups file $path line $group_line]
                        lassign [lindex $stack end] type name attributes complex groups group_line
                        set stack [lrange $stack 0 end-1]
                        if {[llength $stack]} {
                            lappend groups $group
                        } else {
                            lappend top $group
                        }
                    } elseif {$kind ne ";"} {
                        fail $path $line "unexpected \"$token\" where a statement should begin"
                    }
                }
                key {
                    if {$kind eq ":"} {
                        set state colon
                    } elseif {$kind eq "("} {
                        set arguments {}
                        set state open
                    } else {
                        fail $path $line "statement $key is neither \"$key : value\" nor \"$key (...)\""
                    }
                }
                colon {
                    if {$kind ne "value"} {
                        fail $path $line "attribute $key has no value"
                    }
                    set value  $token
                    set broken 0
                    set state  simple
                }
                simple {
                    if {$kind eq ";"} {
                        dict set attributes $key $value
                        set state start
                    } else {
                        fail $path $line "attribute $key: \";\" expected after its value, found \"$token\""
                    }
                }
                open - comma {
                    if {$kind eq "value"} {
                        lappend arguments $token
                        set state argument
                    } elseif {$kind eq ")" && $state eq "open"} {
                        set broken 0
                        set state  complex
                    } else {
                        fail $path $line "$key (...): argument expected, found \"$token\""
                    }
                }
                argument {
                    if {$kind eq ","} {
                        set state comma
                    } elseif {$kind eq ")"} {
                        set broken 0
                        set state  complex
                    } else {
                        fail $path $line "$key (...): \",\" or \")\" expected, found \"$token\""
                    }
                }
                complex {
                    if {$kind eq ";"} {
                        lappend complex [list $key $arguments]
                        set state start
                    } elseif {$kind eq "\{"} {
                        if {![llength $stack] && [llength $top]} {
                            fail $path $key_line "second group $key at the top level"
                        }

                        # No Liberty group holds a group of its own type, so
                        # one that seems to is a sign of a missing brace
                        if {$key eq $type} {
                            fail $path $key_line "group $key ([join $arguments {, }]) inside\
                                $type ([join $name {, }]) of line $group_line; a closing brace is missing"
                        }
                        foreach entry $stack {
                            if {[lindex $entry 0] eq $key} {
                                fail $path $key_line "group $key ([join $arguments {, }]) inside\
                                    $key ([join [lindex $entry 1] {, }]) of line [lindex $entry 5];\
                                    a closing brace is missing"
                            }
                        }
                        lappend stack [list $type $name $attributes $complex $groups $group_line]
                        set type       $key
                        set name       $arguments
                        set attributes {}
                        set complex    {}
                        set groups     {}
                        set group_line $key_line
                        set state      start
                    } else {
                        fail $path $line "$key (...): \";\" or \"\{\" expected, found \"$token\""
                    }
                }
            }
            incr line $count
        }

        # End of file
        switch -- $state {
            simple  {dict set attributes $key $value}
            complex {lappend complex [list $key $arguments]}
            start   {}
            default {fail $path $key_line "file ends inside statement $key"}
        }
        if {[llength $stack]} {
            fail $path $group_line "group $type ([join $name {, }]) is not closed by the end of the file (line $line)"
        }
        if {[llength $attributes] || [llength $complex]} {
            fail $path $line "statement outside the library group"
        }
        if {![llength $top]} {
            fail $path $line "no library group"
        }
        return [lindex $top 0]
    }

    # Child groups of one type, with names matching a glob pattern
    proc groups {group {type *} {pattern *}} {
        set result {}
        foreach child [dict get $group groups] {
            if {[string match $type [dict get $child type]] &&
                [string match $pattern [join [dict get $child name] ,]]} {
                lappend result $child
            }
        }
        return $result
    }

    proc cells {library {pattern *}} {
        return [groups $library cell $pattern]
    }

    proc cell {library name} {
        foreach child [dict get $library groups] {
            if {[dict get $child type] eq "cell" && [dict get $child name] eq [list $name]} {
                return $child
            }
        }
        fail [dict get $library file] [dict get $library line] "no cell $name in library [dict get $library name]"
    }

    # Simple attribute, or default when given and the attribute is missing
    proc attribute {group key args} {
        set attributes [dict get $group attributes]
        if {[dict exists $attributes $key]} {
            return [dict get $attributes $key]
        }
        if {[llength $args]} {
            return [lindex $args 0]
        }
        fail [dict get $group file] [dict get $group line] \
            "[dict get $group type] [join [dict get $group name] ,] has no attribute $key"
    }

    # Arguments of each complex attribute named key, in file order
    proc complex {group key} {
        set result {}
        foreach entry [dict get $group complex] {
            if {[lindex $entry 0] eq $key} {
                lappend result [lindex $entry 1]
            }
        }
        return $result
    }

    # Time unit of a library, as a factor to ns
    proc ns_factor {library} {
        variable time_units
        set unit [string map {" " ""} [attribute $library time_unit 1ns]]
        if {![dict exists $time_units $unit]} {
            fail [dict get $library file] [dict get $library line] "unknown time_unit $unit"
        }
        return [dict get $time_units $unit]
    }

    # Numbers of a list of argument strings
    proc numbers {group key strings} {
        set result {}
        foreach string $strings {
            foreach number [regexp -all -inline {[^\s,]+} $string] {
                if {![string is double -strict $number]} {
                    fail [dict get $group file] [dict get $group line] \
                        "$key of [dict get $group type]: \"$number\" is not a number"
                }
                lappend result [expr {double($number)}]
            }
        }
        return $result
    }

    # Index of a table, from the table or else from its template
    proc index {group key library} {
        set entries [complex $group $key]
        if {![llength $entries] && $library ne ""} {
            foreach template [groups $library *_template [join [dict get $group name] ,]] {
                set entries [complex $template $key]
                if {[llength $entries]} break
            }
        }
        set points [numbers $group $key [lindex $entries 0]]
        for {set i 1} {$i < [llength $points]} {incr i} {
            if {[lindex $points $i] <= [lindex $points $i-1]} {
                fail [dict get $group file] [dict get $group line] \
                    "$key of [dict get $group type] does not rise at point [expr {$i + 1}]"
            }
        }
        return $points
    }

    # Table group as a dict: index_1, index_2 and values, the values as one
    # row per index_1 point for a 2-D table and as a flat list otherwise
    proc table {group {library ""}} {
        set type    [dict get $group type]
        set index_1 [index $group index_1 $library]
        set index_2 [index $group index_2 $library]
        if {[llength $index_2] && ![llength $index_1]} {
            fail [dict get $group file] [dict get $group line] "$type has index_2 but no index_1"
        }
        set entries [complex $group values]
        if {[llength $entries] != 1} {
            fail [dict get $group file] [dict get $group line] "$type has [llength $entries] values statements"
        }
        set strings [lindex $entries 0]

        # Shape check
        set size_1 [llength $index_1]
        set size_2 [llength $index_2]
        if {$size_2} {
            if {[llength $strings] != $size_1} {
                fail [dict get $group file] [dict get $group line] \
                    "$type has [llength $strings] rows of values for $size_1 index_1 points"
            }
            set values {}
            set row    0
            foreach string $strings {
                incr row
                set numbers [numbers $group values [list $string]]
                if {[llength $numbers] != $size_2} {
                    fail [dict get $group file] [dict get $group line] \
                        "$type has [llength $numbers] values in row $row for $size_2 index_2 points"
                }
                lappend values $numbers
            }
        } else {
            set values [numbers $group values $strings]
            if {$size_1 && [llength $values] != $size_1} {
                fail [dict get $group file] [dict get $group line] \
                    "$type has [llength $values] values for $size_1 index_1 points"
            } elseif {!$size_1 && [llength $values] != 1} {
                fail [dict get $group file] [dict get $group line] \
                    "$type has [llength $values] values and no index"
            }
        }
        return [dict create index_1 $index_1 index_2 $index_2 values $values]
    }

    # Smallest and largest value of a table
    proc range {table} {
        set values [concat {*}[dict get $table values]]
        return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }

    # Interval of an axis and the fraction of x within it. Beyond either end
    # the end interval is kept, so the lookup extrapolates as OpenSTA does.
    proc interval {points x} {
        set last [expr {[llength $points] - 1}]
        if {$last < 1} {
            return {0 0.0}
        }
        set i 0
        while {$i < $last - 1 && $x >= [lindex $points $i+1]} {
            incr i
        }
        set low  [lindex $points $i]
        set high [lindex $points $i+1]
        return [list $i [expr {($x - $low) / ($high - $low)}]]
    }

    # Value of a table at x, or at x and y for a 2-D table
    proc lookup {table x args} {
        set index_1 [dict get $table index_1]
        set index_2 [dict get $table index_2]
        set values  [dict get $table values]
        set wanted  [expr {[llength $index_2] ? 1 : 0}]
        if {[llength $args] != $wanted} {
            error "liberty: lookup of a [expr {$wanted + 1}]-D table takes [expr {$wanted + 1}] coordinates"
        }

        # 1-D and scalar
        lassign [interval $index_1 $x] i f
        set next [expr {[llength $index_1] > 1 ? $i + 1 : $i}]
        if {!$wanted} {
            set low  [lindex $values $i]
            set high [lindex $values $next]
            return [expr {$low + $f * ($high - $low)}]
        }

        # 2-D, bilinear
        lassign [interval $index_2 [lindex $args 0]] j g
        set next_j [expr {[llength $index_2] > 1 ? $j + 1 : $j}]
        set v00 [lindex $values $i $j]
        set v01 [lindex $values $i $next_j]
        set v10 [lindex $values $next $j]
        set v11 [lindex $values $next $next_j]
        return [expr {(1 - $f) * (1 - $g) * $v00 + $f * (1 - $g) * $v10
                      + (1 - $f) * $g * $v01 + $f * $g * $v11}]
    }
}
