#------------------------------------------------------------------------------
# liberty.test
# Liberty reader, table lookup and Verilog models
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval liberty_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable typical [file join $cases cells_typical.lib]
    variable slow    [file join $cases cells_slow.lib]
    variable script  [file join $root scripts verilog.tcl]

    source [file join [file dirname [file normalize [info script]]] common.tcl]

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Exit code and output of a program; a program that cannot be started
    # is an error, never a result
    proc execute {args} {
        set status [catch {exec {*}$args 2>@1} output options]
        if {!$status} {return [list 0 $output]}
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $output}
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $code 2] $output]
    }

    # Error message of reading Liberty text written to a temporary file
    proc read_error {text} {
        set folder [temporary_folder]
        try {
            set path [write_text [file join $folder test.lib] $text]
            if {![catch {liberty::read $path} message]} {
                return "no error"
            }
            return [string map [list $path FILE] $message]
        } finally {
            file delete -force $folder
        }
    }

    proc parsed {text} {
        set folder [temporary_folder]
        try {
            return [liberty::read [write_text [file join $folder test.lib] $text]]
        } finally {
            file delete -force $folder
        }
    }

    # Number of the first line matching pattern after one matching start
    proc line_of {path start pattern} {
        set number 0
        set found  0
        foreach line [split [read_text $path] \n] {
            incr number
            if {[string match $start $line]} {set found 1}
            if {$found && [string match $pattern $line]} {return $number}
        }
        return 0
    }

    # Whether each cell's line is that of its cell statement
    proc cell_lines {path} {
        set result {}
        foreach cell [liberty::cells [liberty::read $path]] {
            set pattern "*cell (\"[lindex [dict get $cell name] 0]\")*"
            lappend result [expr {[dict get $cell line] == [line_of $path * $pattern]}]
        }
        return $result
    }

    # Error of each table group of a cell, from the line number on
    proc table_errors {cell} {
        set result {}
        foreach group [dict get $cell groups] {
            catch {liberty::table $group} message
            lappend result [regsub {^.*test.lib:} $message ""]
        }
        return $result
    }

    # Verilog of each Liberty expression, or its error
    proc translated {sources allowed} {
        set result {}
        foreach source $sources {
            catch {verilog::expression $source $allowed} output
            lappend result $output
        }
        return $result
    }

    # Timing-check lines of the modules of cells
    proc check_lines {text cells} {
        set result {}
        foreach cell $cells {
            foreach line [module_lines $text $cell] {
                if {[regexp {^\s*\$} $line]} {lappend result [string trim $line]}
            }
        }
        return $result
    }

    # First four lines of the block of each cell that acts on the notifier
    proc notifier_blocks {text cells} {
        set result {}
        foreach cell $cells {
            set lines [module_lines $text $cell]
            set start [lsearch -glob $lines {*always @(*notifier*}]
            foreach line [lrange $lines $start $start+3] {lappend result [string trim $line]}
        }
        return $result
    }

    proc near {a b} {
        return [expr {abs($a - $b) < 1e-9}]
    }

    proc names {groups} {
        set result {}
        foreach group $groups {lappend result [lindex [dict get $group name] 0]}
        return $result
    }

    # First timing group of pin with related pin and timing type
    proc timing {library cell pin related {type ""}} {
        set cell [liberty::cell $library $cell]
        foreach group [liberty::groups [lindex [liberty::groups $cell pin $pin] 0] timing] {
            if {[liberty::attribute $group related_pin ""] eq $related &&
                [liberty::attribute $group timing_type ""] eq $type} {
                return $group
            }
        }
        error "no timing of $pin to $related"
    }

    proc table_of {library cell pin related type kind} {
        set group [lindex [liberty::groups [timing $library $cell $pin $related $type] $kind] 0]
        return [liberty::table $group $library]
    }

    # Verilog of the given Liberty files, written into folder
    proc generate {folder args} {
        set libraries {}
        foreach path $args {lappend libraries -lib $path}
        set output [file join $folder verilog tspc_hs.v]
        lassign [execute [info nameofexecutable] [set [namespace current]::script] \
            {*}$libraries -out $output] code message
        if {$code} {error "verilog.tcl failed: $message"}
        return $output
    }

    # Lines of one module, from its header to endmodule
    proc module_lines {text name} {
        set lines [split $text \n]
        set start [lsearch -exact $lines "module $name ("]
        set end   [lsearch -start $start -exact $lines endmodule]
        return [lrange $lines $start $end]
    }

    # Path delays of a module: related pin, pin, rise and fall
    proc path_delays {text name} {
        set result {}
        foreach line [module_lines $text $name] {
            if {[regexp {^\s*\((\S+) => (\S+)\)\s*= \(([-0-9.]+), ([-0-9.]+)\);} $line -> related pin rise fall]} {
                lappend result [list $related $pin $rise $fall]
            }
        }
        return $result
    }

    # Smallest and largest value of the delay tables of one pin pair
    proc delay_range {path cell pin related kinds} {
        set library [liberty::read $path]
        set values  {}
        set cell    [liberty::cell $library $cell]
        foreach group [liberty::groups [lindex [liberty::groups $cell pin $pin] 0] timing] {
            if {$related ni [liberty::attribute $group related_pin ""]} continue
            foreach kind $kinds {
                foreach table [liberty::groups $group $kind] {
                    lappend values {*}[liberty::range [liberty::table $table $library]]
                }
            }
        }
        if {![llength $values]} {return {}}
        return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }

    # Path delays of every module that lie outside the tables of their pin
    # pair in a library, as messages
    proc delays_outside {text path} {
        set problems {}
        set library [liberty::read $path]
        foreach cell [names [liberty::cells $library]] {
            foreach delay [path_delays $text $cell] {
                lassign $delay related pin rise fall
                foreach value [list $rise $fall] kind {cell_rise cell_fall} {
                    set range [delay_range $path $cell $pin $related $kind]
                    if {![llength $range]} {
                        set range [delay_range $path $cell $pin $related {cell_rise cell_fall}]
                    }
                    lassign $range low high
                    if {$value < $low || $value > $high} {
                        lappend problems "$cell $related => $pin $kind $value outside $low $high"
                    }
                }
            }
        }
        return $problems
    }

    # Setup and hold limits of a module that lie outside their tables in a
    # library, as messages
    proc checks_outside {text path} {
        set problems {}
        set library [liberty::read $path]
        foreach cell [names [liberty::cells $library]] {
            foreach line [module_lines $text $cell] {
                if {![regexp {\$setuphold\((\w+) (\w+), (?:(\w+) )?(\w+), ([-0-9.]+), ([-0-9.]+), notifier\);} \
                        $line -> clock_edge related data_edge pin setup hold]} continue
                set clock [expr {$clock_edge eq "posedge" ? "rising" : "falling"}]
                set kinds {rise_constraint fall_constraint}
                if {$data_edge ne ""} {
                    set kinds [expr {$data_edge eq "posedge" ? "rise_constraint" : "fall_constraint"}]
                }
                foreach check {setup hold} value [list $setup $hold] {
                    set values {}
                    set group  [timing $library $cell $pin $related ${check}_$clock]
                    foreach kind $kinds {
                        foreach table [liberty::groups $group $kind] {
                            lappend values {*}[liberty::range [liberty::table $table $library]]
                        }
                    }
                    set low  [tcl::mathfunc::min {*}$values]
                    set high [tcl::mathfunc::max {*}$values]
                    if {$value < $low || $value > $high} {
                        lappend problems "$cell $check $pin $clock_edge $related $value outside $low $high"
                    }
                }
            }
        }
        return $problems
    }

    # Output of a simulation of the models with a bench, each with its own
    # compile flags
    proc simulate {model bench args} {
        set folder [file dirname $model]
        set bench_file [write_text [file join $folder bench.v] $bench]
        set binary [file join $folder bench.vvp]
        lassign [execute iverilog -g2012 {*}$args -o $binary $model $bench_file] code output
        if {$code} {error "iverilog: $output"}
        lassign [execute vvp -n $binary] code output
        if {$code} {error "vvp: $output"}
        return [lsearch -all -inline -not -glob [split $output \n] {*\$finish called*}]
    }

    # Expected output of the logic cell: Liberty binds ^ tighter than the
    # space AND, so A B^C' is A & (B ^ ~C)
    proc logic_table {} {
        set result {}
        foreach a {0 1} {
            foreach b {0 1} {
                foreach c {0 1} {
                    set y [expr {($a && ($b ^ !$c)) || (!($a || $c) && $b && !$a)}]
                    lappend result "logic $a$b$c $y"
                }
            }
        }
        return $result
    }

    variable bench {`timescale 1ns/1ps
module bench;
    reg  D, CLK, A, B;
    reg  [2:0] inputs;
    wire Qn, Qp, Qf, Qe, Y;
    integer i;
    tspc_hs__nlatch_1       nlatch (.D(D), .CLK(CLK), .Q(Qn));
    tspc_hs__platch_1       platch (.D(D), .CLK(CLK), .Q(Qp));
    tspc_hs__dff_1          dff    (.D(D), .CLK(CLK), .Q(Qf));
    tspc_hs__nand2_nlatch_1 nand2  (.A(A), .B(B), .CLK(CLK), .Q(Qe));
    tspc_test__logic        gates  (.A(inputs[2]), .B(inputs[1]), .C(inputs[0]), .Y(Y));
    initial begin
        #1 D = 0; CLK = 0; A = 0; B = 0;
        #5 D = 1;
        #5 $display("platch open %b", Qp);
        CLK = 1;
        #5 D = 0;
        #5 $display("nlatch open %b", Qn);
        $display("platch closed %b", Qp);
        $display("dff took D at the rising edge %b", Qf);
        CLK = 0;
        #5 D = 1;
        #5 $display("nlatch closed %b", Qn);
        $display("platch open again %b", Qp);
        $display("dff holds while CLK is low %b", Qf);
        D = 0;
        #5 CLK = 1;
        #5 $display("dff took D at the next rising edge %b", Qf);
        CLK = 0; A = 1; B = 1;
        #5 CLK = 1;
        #5 $display("nand2 evaluates A and B %b", Qe);
        A = 0;
        #5 $display("nand2 A falls while CLK is high %b", Qe);
        A = 1;
        #5 $display("nand2 A rises again %b", Qe);
        CLK = 0;
        #5 $display("nand2 holds the spoiled value %b", Qe);
        CLK = 1;
        #5 $display("nand2 next evaluation %b", Qe);
        CLK = 0;
        #5 A = 0;
        #5 $display("nand2 A falls while CLK is low %b", Qe);
        CLK = 1;
        #5 $display("nand2 evaluates with A low %b", Qe);
        A = 1;
        #5 $display("nand2 A rises while CLK is high %b", Qe);
        B = 0;
        #5 $display("nand2 B falls while CLK is high %b", Qe);
        for (i = 0; i < 8; i = i + 1) begin
            inputs = i;
            #5 $display("logic %b %b", inputs, Y);
        end
        $finish;
    end
endmodule
}

    variable expected_run {
        {platch open 1}
        {nlatch open 0}
        {platch closed 1}
        {dff took D at the rising edge 1}
        {nlatch closed 0}
        {platch open again 1}
        {dff holds while CLK is low 1}
        {dff took D at the next rising edge 0}
        {nand2 evaluates A and B 1}
        {nand2 A falls while CLK is high x}
        {nand2 A rises again x}
        {nand2 holds the spoiled value x}
        {nand2 next evaluation 1}
        {nand2 A falls while CLK is low 1}
        {nand2 evaluates with A low 0}
        {nand2 A rises while CLK is high 1}
        {nand2 B falls while CLK is high x}
    }

    # Rising edge at 10 ns, Q sampled 2 ps before and after the delay
    proc delay_bench {delay} {
        set before [format %.3f [expr {$delay - 0.002}]]
        return [string map [list BEFORE $before] {`timescale 1ns/1ps
module bench;
    reg  D, CLK;
    wire Q;
    tspc_hs__dff_1 dff (.D(D), .CLK(CLK), .Q(Q));
    initial begin
        #1 D = 1; CLK = 0;
        #9 CLK = 1;
        #BEFORE $display("before %b", Q);
        #0.004 $display("after %b", Q);
        $finish;
    end
endmodule
}]
    }
}

source [file join $liberty_test::root scripts liberty.tcl]
source $liberty_test::script

# Reader
test liberty-1.1 {library name and cells in file order} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    list [dict get $liberty_test::library type] [dict get $liberty_test::library name] [liberty_test::names [liberty::cells $liberty_test::library]]
} -result {library tspc_test__tt_025C_1v80 {tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_test__logic}}

test liberty-1.2 {simple attributes in order, quotes removed} -body {
    lrange [dict get [liberty::read $liberty_test::typical] attributes] 0 5
} -result {delay_model table_lookup time_unit 1ns voltage_unit 1V}

test liberty-1.3 {complex attributes keep their arguments} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    list [liberty::complex $liberty_test::library capacitive_load_unit] [liberty::complex $liberty_test::library voltage_map]
} -result {{{1.0 pf}} {{VPWR 1.8} {VGND 0.0} {VPB 1.8} {VNB 0.0}}}

test liberty-1.4 {latch group of the n-latch} -body {
    set liberty_test::cell  [liberty::cell [liberty::read $liberty_test::typical] tspc_hs__nlatch_1]
    set liberty_test::latch [lindex [liberty::groups $liberty_test::cell latch] 0]
    list [dict get $liberty_test::latch name] [dict get $liberty_test::latch attributes] [dict get $liberty_test::latch groups]
} -result {{IQ IQ_N} {enable CLK data_in D} {}}

test liberty-1.5 {ff group of the flip-flop} -body {
    set liberty_test::cell [liberty::cell [liberty::read $liberty_test::typical] tspc_hs__dff_1]
    dict get [lindex [liberty::groups $liberty_test::cell ff] 0] attributes
} -result {clocked_on CLK next_state D}

test liberty-1.6 {NAND2 latch: pins, power pins, latch and evaluation inputs} -body {
    set liberty_test::cell [liberty::cell [liberty::read $liberty_test::typical] tspc_hs__nand2_nlatch_1]
    list [liberty_test::names [liberty::groups $liberty_test::cell pin]] \
        [liberty_test::names [liberty::groups $liberty_test::cell pg_pin]] \
        [liberty::attribute [lindex [liberty::groups $liberty_test::cell latch] 0] data_in] \
        [liberty::attribute $liberty_test::cell evaluation_inputs]
} -result {{A B CLK Q} {VGND VNB VPB VPWR} A&B {A B}}

test liberty-1.7 {line numbers count comments and continued lines} -body {
    set liberty_test::cell [liberty::cell [liberty::read $liberty_test::typical] tspc_hs__dff_1]
    set liberty_test::pin  [lindex [liberty::groups $liberty_test::cell pin Q] 0]
    expr {[dict get $liberty_test::pin line] -
          [liberty_test::line_of $liberty_test::typical {*cell ("tspc_hs__dff_1")*} {*pin ("Q")*}]}
} -result 0

test liberty-1.8 {group line is the line of its keyword} -body {
    liberty_test::cell_lines $liberty_test::typical
} -result {1 1 1 1 1}

test liberty-1.9 {comments may hold braces and quotes, strings may hold comment marks} -body {
    set liberty_test::library [liberty_test::parsed [string map {< \{ > \}} {library (x) <
    /* > " < */
    cell (c) <
        function : "/* kept */";
        pin (A) < direction : input; > /* "
        > */
    >
>}]]
    set liberty_test::cell [liberty::cell $liberty_test::library c]
    list [liberty::attribute $liberty_test::cell function] [liberty_test::names [liberty::groups $liberty_test::cell pin]]
} -result {{/* kept */} A}

test liberty-1.10 {semicolon may end a line, group brace may open on the next line} -body {
    set liberty_test::library [liberty_test::parsed "library (x)\n\{\n  a : 1\n  b : \"two\"\n  c (3, 4)\n  cell (y) \{ d : 5 \}\n\}\n"]
    list [dict get $liberty_test::library attributes] [dict get $liberty_test::library complex] \
        [dict get [liberty::cell $liberty_test::library y] attributes]
} -result {{a 1 b two} {{c {3 4}}} {d 5}}

test liberty-1.11 {backslash continues a string onto the next line} -body {
    set liberty_test::library [liberty_test::parsed "library (x) \{\n  a : \"one \\\ntwo\";\n  cell (c) \{\n  \}\n\}\n"]
    list [liberty::attribute $liberty_test::library a] [dict get [liberty::cell $liberty_test::library c] line]
} -result {{one two} 4}

test liberty-1.12 {cells by pattern and by name} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    list [liberty_test::names [liberty::cells $liberty_test::library *latch*]] \
        [lindex [dict get [liberty::cell $liberty_test::library tspc_hs__dff_1] name] 0]
} -result {{tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__nand2_nlatch_1} tspc_hs__dff_1}

test liberty-1.13 {missing cell names the file} -body {
    liberty::cell [liberty::read $liberty_test::typical] tspc_hs__dff_9
} -returnCodes error -match glob -result {liberty: */cells_typical.lib:6: no cell tspc_hs__dff_9 in library tspc_test__tt_025C_1v80}

test liberty-1.14 {missing attribute without a default names the group} -body {
    liberty::attribute [liberty::cell [liberty::read $liberty_test::typical] tspc_hs__dff_1] footprint
} -returnCodes error -match glob -result {liberty: */cells_typical.lib:*: cell tspc_hs__dff_1 has no attribute footprint}

# Tables
test liberty-2.1 {2-D table as indices and rows of values} -body {
    liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise
} -result {index_1 {0.01 0.1 0.5} index_2 {0.001 0.01 0.05} values {{0.1 0.14 0.3} {0.12 0.16 0.32} {0.2 0.24 0.4}}}

test liberty-2.2 {indices from the template when the table has none} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    set liberty_test::table [liberty_test::table_of $liberty_test::library tspc_hs__nand2_nlatch_1 Q B "" cell_fall]
    list [dict get $liberty_test::table index_1] [dict get $liberty_test::table index_2] [lindex [dict get $liberty_test::table values] 2]
} -result {{0.01 0.1 0.5} {0.001 0.01 0.05} {0.215 0.245 0.385}}

test liberty-2.3 {table without indices and without its library is rejected} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    set liberty_test::group [lindex [liberty::groups [liberty_test::timing $liberty_test::library tspc_hs__nand2_nlatch_1 Q B] cell_fall] 0]
    liberty::table $liberty_test::group
} -returnCodes error -match glob -result {liberty: */cells_typical.lib:*: cell_fall has 9 values and no index}

test liberty-2.4 {1-D and scalar tables} -body {
    set liberty_test::library [liberty::read $liberty_test::typical]
    list [liberty_test::table_of $liberty_test::library tspc_hs__dff_1 CLK CLK min_pulse_width rise_constraint] \
        [liberty_test::table_of $liberty_test::library tspc_test__logic Y {A B C} "" rise_transition]
} -result {{index_1 {0.01 0.1 0.5} index_2 {} values {0.08 0.1 0.18}} {index_1 {} index_2 {} values 0.05}}

test liberty-2.5 {range of a table} -body {
    liberty::range [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise]
} -result {0.1 0.4}

test liberty-2.6 {lookup at a grid point} -body {
    set liberty_test::table [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise]
    list [liberty::lookup $liberty_test::table 0.1 0.01] [liberty::lookup $liberty_test::table 0.5 0.05] [liberty::lookup $liberty_test::table 0.01 0.001]
} -result {0.16 0.4 0.1}

test liberty-2.7 {lookup between grid points is bilinear} -body {
    set liberty_test::table [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise]
    list [liberty_test::near [liberty::lookup $liberty_test::table 0.055 0.0055] 0.13] \
        [liberty_test::near [liberty::lookup $liberty_test::table 0.3 0.03] [expr {(0.16 + 0.32 + 0.24 + 0.4) / 4}]]
} -result {1 1}

test liberty-2.8 {lookup beyond the ends extrapolates the end intervals} -body {
    set liberty_test::table [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise]
    list [liberty_test::near [liberty::lookup $liberty_test::table 0.9 0.05] 0.48] \
        [liberty_test::near [liberty::lookup $liberty_test::table 0.0 0.0] [expr {0.1 - 0.02 / 9 - 0.04 / 9}]] \
        [liberty_test::near [liberty::lookup $liberty_test::table 0.1 0.09] 0.48]
} -result {1 1 1}

test liberty-2.9 {1-D lookup between points and beyond both ends} -body {
    set liberty_test::table [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__dff_1 CLK CLK min_pulse_width rise_constraint]
    list [liberty_test::near [liberty::lookup $liberty_test::table 0.3] 0.14] \
        [liberty_test::near [liberty::lookup $liberty_test::table 0.9] 0.26] \
        [liberty_test::near [liberty::lookup $liberty_test::table 0.0] [expr {0.08 - 0.02 / 9}]]
} -result {1 1 1}

test liberty-2.10 {lookup of a 2-D table with one coordinate is an error} -body {
    liberty::lookup [liberty_test::table_of [liberty::read $liberty_test::typical] tspc_hs__nlatch_1 Q D "" cell_rise] 0.1
} -returnCodes error -result {liberty: lookup of a 2-D table takes 2 coordinates}

test liberty-2.11 {values count that does not match the indices fails with file and line} -body {
    set liberty_test::library [liberty::read [file join $liberty_test::cases values_count.lib]]
    liberty_test::table_of $liberty_test::library tspc_hs__nlatch_1 Q D "" cell_rise
} -returnCodes error -match glob -result {liberty: */values_count.lib:24: cell_rise has 2 values in row 2 for 3 index_2 points}

test liberty-2.12 {row count that does not match index_1 fails} -body {
    set liberty_test::library [liberty_test::parsed {library (x) {
    cell (c) {
        cell_rise (t) {
            index_1 ("1, 2, 3");
            index_2 ("1, 2");
            values ("1, 2", "3, 4");
        }
    }
}}]
    liberty::table [lindex [liberty::groups [liberty::cell $liberty_test::library c] cell_rise] 0]
} -returnCodes error -match glob -result {liberty: */test.lib:3: cell_rise has 2 rows of values for 3 index_1 points}

test liberty-2.13 {1-D values count and a word among the numbers fail} -body {
    set liberty_test::library [liberty_test::parsed {library (x) {
    cell (c) {
        cell_rise (t) { index_1 ("1, 2, 3"); values ("1, 2"); }
        cell_fall (t) { index_1 ("1, 2"); values ("1, two"); }
        rise_transition (t) { index_1 ("2, 1"); values ("1, 2"); }
    }
}}]
    liberty_test::table_errors [liberty::cell $liberty_test::library c]
} -result {{3: cell_rise has 2 values for 3 index_1 points} {4: values of cell_fall: "two" is not a number} {5: index_1 of rise_transition does not rise at point 2}}

# Garbled input
test liberty-3.1 {missing closing brace fails with file and line} -body {
    liberty::read [file join $liberty_test::cases garbled_brace.lib]
} -returnCodes error -match glob -result {liberty: */garbled_brace.lib:17: group pin (CLK) inside pin (D) of line 13; a closing brace is missing}

test liberty-3.2 {error code carries file and line} -body {
    catch {liberty::read [file join $liberty_test::cases garbled_brace.lib]} liberty_test::message liberty_test::options
    lassign [dict get $liberty_test::options -errorcode] liberty_test::kind liberty_test::path liberty_test::line
    list $liberty_test::kind [file tail $liberty_test::path] $liberty_test::line
} -result {LIBERTY garbled_brace.lib 17}

test liberty-3.3 {group still open at the end of the file} -body {
    liberty_test::read_error "library (x) \{\n  cell (c) \{\n    a : 1;\n  \}\n"
} -result {liberty: FILE:1: group library (x) is not closed by the end of the file (line 5)}

test liberty-3.4 {closing brace without an open group} -body {
    liberty_test::read_error "library (x) \{\n  a : 1;\n\}\n\}\n"
} -result {liberty: FILE:4: closing brace without an open group}

test liberty-3.5 {string without closing quote} -body {
    liberty_test::read_error "library (x) \{\n  a : 1;\n  b : \"open;\n  c : 2;\n\}\n"
} -result {liberty: FILE:3: string without closing quote}

test liberty-3.6 {comment without its end} -body {
    liberty_test::read_error "library (x) \{\n  a : 1;\n  /* open\n\}\n"
} -result {liberty: FILE:3: comment without closing */, or a stray /}

test liberty-3.7 {statements that cannot be parsed} -body {
    list [liberty_test::read_error "library (x) \{\n  direction input;\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n  a : 1 2;\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n  a : ;\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n  index_1 (\"1\" \"2\");\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n  b (1) c : 2;\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n  a : 1 \\ b;\n\}\n"]
} -result [list \
    {liberty: FILE:2: statement direction is neither "direction : value" nor "direction (...)"} \
    {liberty: FILE:2: attribute a: ";" expected after its value, found "2"} \
    {liberty: FILE:2: attribute a has no value} \
    {liberty: FILE:2: index_1 (...): "," or ")" expected, found "2"} \
    "liberty: FILE:2: b (...): \";\" or \"\{\" expected, found \"c\"" \
    {liberty: FILE:2: backslash that does not end the line}]

test liberty-3.8 {statements outside the library group} -body {
    list [liberty_test::read_error "a : 1;\nlibrary (x) \{\n\}\n"] \
        [liberty_test::read_error "library (x) \{\n\}\nlibrary (y) \{\n\}\n"] \
        [liberty_test::read_error "/* empty */\n"]
} -result {{liberty: FILE:4: statement outside the library group} {liberty: FILE:3: second group library at the top level} {liberty: FILE:2: no library group}}

test liberty-3.9 {file that cannot be read} -body {
    liberty::read [file join $liberty_test::cases no_such.lib]
} -returnCodes error -match glob -result {liberty: cannot read */no_such.lib: *}

# The evaluation_inputs attribute must pass the tools that read the Liberty
test liberty-4.1 {OpenSTA reads the test Liberty without a warning} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::commands [liberty_test::write_text [file join $liberty_test::folder read.tcl] \
        "read_liberty $liberty_test::typical\nread_liberty $liberty_test::slow\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"]
    liberty_test::execute sta -no_init -no_splash -exit $liberty_test::commands
} -cleanup {
    file delete -force $liberty_test::folder
} -result {0 {cells 10}}

test liberty-4.2 {Yosys reads the test Liberty without a warning} -body {
    liberty_test::execute yosys -q -p "read_liberty -lib $liberty_test::typical; read_liberty -lib -overwrite $liberty_test::slow"
} -result {0 {}}

# Liberty expressions
test liberty-5.1 {operators of Liberty functions in Verilog} -body {
    liberty_test::translated {CLK !CLK A&B A*B "A B" A|B A+B A^B A' "A B^C'" "(A+B)*C" "!(A|B)'" "A & !B | C" 1 IQ} \
        {A B C CLK IQ}
} -result {CLK ~CLK {A & B} {A & B} {A & B} {A | B} {A | B} {A ^ B} ~A {A & (B ^ ~C)} {(A | B) & C} {~~(A | B)} {(A & ~B) | C} 1'b1 IQ}

test liberty-5.2 {unknown names and broken expressions are errors} -body {
    liberty_test::translated {"A & E" "(A | B" "A |" "A $ B" ""} {A B}
} -result {{verilog: expression "A & E": E is not a pin or state of the cell} {verilog: expression "(A | B": ")" expected} {verilog: expression "A |" ends early} {verilog: expression "A $ B": unexpected "$"} {verilog: empty expression}}

# Verilog models
test liberty-6.1 {header says the file is generated and not to be edited} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    list [lrange [split $liberty_test::text \n] 0 3] [regexp -line {^`timescale 1ns/1ps$} $liberty_test::text] \
        [regexp -all -line {^module (\S+) \($} $liberty_test::text]
} -cleanup {
    file delete -force $liberty_test::folder
} -result [list [list "//[string repeat - 78]" "// tspc_hs.v" \
    "// Generated by scripts/verilog.tcl; do not edit by hand" "//[string repeat - 78]"] 1 5]

test liberty-6.2 {ports in Liberty order, power pins only under USE_POWER_PINS} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    join [lrange [liberty_test::module_lines $liberty_test::text tspc_hs__nand2_nlatch_1] 0 22] \n
} -cleanup {
    file delete -force $liberty_test::folder
} -result {module tspc_hs__nand2_nlatch_1 (
    A,
    B,
    CLK,
    Q
`ifdef USE_POWER_PINS
  , VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  wire A;
    input  wire B;
    input  wire CLK;
    output wire Q;
`ifdef USE_POWER_PINS
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;
`endif}

test liberty-6.3 {Icarus Verilog compiles the models, with and without power pins} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model  [liberty_test::generate $liberty_test::folder $liberty_test::typical $liberty_test::slow]
    set liberty_test::binary [file join $liberty_test::folder model.vvp]
    list [liberty_test::execute iverilog -g2012 -o $liberty_test::binary $liberty_test::model] \
        [liberty_test::execute iverilog -g2012 -DUSE_POWER_PINS -o $liberty_test::binary $liberty_test::model]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{0 {}} {0 {}}}

test liberty-6.4 {Yosys reads the models, with and without power pins} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model [liberty_test::generate $liberty_test::folder $liberty_test::typical $liberty_test::slow]
    list [liberty_test::execute yosys -q -p "read_verilog -sv $liberty_test::model; hierarchy -check"] \
        [liberty_test::execute yosys -q -p "read_verilog -sv -DUSE_POWER_PINS $liberty_test::model; hierarchy -check"]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{0 {}} {0 {}}}

test liberty-6.5 {simulation: latches, flip-flop, NAND2 latch evaluation inputs and the logic cell} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model [liberty_test::generate $liberty_test::folder $liberty_test::typical]
    set liberty_test::lines [liberty_test::simulate $liberty_test::model $liberty_test::bench]
    set liberty_test::expected [list {*}$liberty_test::expected_run {*}[liberty_test::logic_table]]
    expr {$liberty_test::lines eq $liberty_test::expected ? "match" : $liberty_test::lines}
} -cleanup {
    file delete -force $liberty_test::folder
} -result match

test liberty-6.6 {with specify, Q of the flip-flop rises the CLK => Q rise delay after CLK} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model [liberty_test::generate $liberty_test::folder $liberty_test::typical]
    set liberty_test::delay [lindex [liberty_test::path_delays [liberty_test::read_text $liberty_test::model] tspc_hs__dff_1] 0 2]
    list $liberty_test::delay [liberty_test::simulate $liberty_test::model [liberty_test::delay_bench $liberty_test::delay] -gspecify]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {0.130 {{before x} {after 1}}}

test liberty-6.7 {delays of one library are its middle grid points} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    list [liberty_test::path_delays $liberty_test::text tspc_hs__nlatch_1] [liberty_test::delays_outside $liberty_test::text $liberty_test::typical]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{{D Q 0.160 0.140} {CLK Q 0.170 0.150}} {}}

test liberty-6.8 {arc with only cell_rise gives fall the rise value, and says so} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    lsearch -inline -glob [liberty_test::module_lines $liberty_test::text tspc_hs__platch_1] {*(CLK => Q)*}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {        (CLK => Q) = (0.165, 0.165);  // fall: rise value, no cell_fall table}

test liberty-6.9 {setup and hold per clock edge, with the data edge where one table is given} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    liberty_test::check_lines $liberty_test::text {tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__dff_1 tspc_hs__nand2_nlatch_1}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{$setuphold(negedge CLK, D, 0.065, -0.002, notifier);} {$setuphold(posedge CLK, D, 0.066, -0.003, notifier);} {$setuphold(posedge CLK, D, 0.085, -0.017, notifier);} {$width(posedge CLK, 0.100, 0, notifier);} {$width(negedge CLK, 0.110, 0, notifier);} {$setuphold(posedge CLK, negedge A, 0.045, 0.018, notifier);} {$setuphold(negedge CLK, posedge A, 0.060, -0.007, notifier);} {$setuphold(posedge CLK, negedge B, 0.047, 0.019, notifier);} {$setup(posedge B, negedge CLK, 0.062, notifier);}}

test liberty-6.10 {notifier toggles set the state to x} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::typical]]
    liberty_test::notifier_blocks $liberty_test::text {tspc_hs__nlatch_1 tspc_hs__dff_1}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{always @(enable or data or notifier)} {if (notifier !== notifier_seen) begin} {notifier_seen = notifier;} {IQ <= 1'bx;} {always @(posedge clock or posedge notifier or negedge notifier)} {if (notifier !== notifier_seen) begin} {notifier_seen = notifier;} {IQ <= 1'bx;}}

# Two libraries with unequal ranges: the typical middle of the flip-flop's
# CLK => Q rise lies below the slow range, the slow middle above the typical one
test liberty-7.1 {typical first: delays and limits lie inside both libraries} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder \
        $liberty_test::typical $liberty_test::slow]]
    list [lsearch -inline -glob [liberty_test::module_lines $liberty_test::text tspc_hs__dff_1] {*(CLK => Q)*}] \
        [liberty_test::delays_outside $liberty_test::text $liberty_test::typical] \
        [liberty_test::delays_outside $liberty_test::text $liberty_test::slow] \
        [liberty_test::checks_outside $liberty_test::text $liberty_test::typical] \
        [liberty_test::checks_outside $liberty_test::text $liberty_test::slow]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{        (CLK => Q) = (0.200, 0.140);  // rise: raised to the minimum of tspc_test__ss_100C_1v60} {} {} {} {}}

test liberty-7.2 {slow first: delays and limits lie inside both libraries} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder \
        $liberty_test::slow $liberty_test::typical]]
    list [lsearch -inline -glob [liberty_test::module_lines $liberty_test::text tspc_hs__dff_1] {*(CLK => Q)*}] \
        [liberty_test::delays_outside $liberty_test::text $liberty_test::typical] \
        [liberty_test::delays_outside $liberty_test::text $liberty_test::slow] \
        [liberty_test::checks_outside $liberty_test::text $liberty_test::typical] \
        [liberty_test::checks_outside $liberty_test::text $liberty_test::slow]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{        (CLK => Q) = (0.240, 0.210);  // rise: lowered to the maximum of tspc_test__tt_025C_1v80} {} {} {} {}}

test liberty-7.3 {ranges that do not overlap keep the first value inside both together} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
    set liberty_test::edited [liberty_test::write_text [file join $liberty_test::folder edited.lib] \
        [string map {"0.0600, 0.0750, 0.1200" "0.0900, 0.1000, 0.1200"} [liberty_test::read_text $liberty_test::slow]]]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder \
        $liberty_test::typical $liberty_test::edited]]
    lsearch -inline -glob [liberty_test::module_lines $liberty_test::text tspc_test__logic] {*(A => Y)*}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {        (A => Y) = (0.050, 0.0525);  // rise: ranges of the libraries do not overlap; fall: raised to the minimum of tspc_test__ss_100C_1v60}

# Failures of verilog.tcl
test liberty-8.1 {garbled Liberty fails with file and line and writes no model} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::output [file join $liberty_test::folder tspc_hs.v]
    list [liberty_test::execute [info nameofexecutable] $liberty_test::script \
        -lib [file join $liberty_test::cases garbled_brace.lib] -out $liberty_test::output] [file exists $liberty_test::output]
} -cleanup {
    file delete -force $liberty_test::folder
} -match glob -result {{1 {liberty: */garbled_brace.lib:17: group pin (CLK) inside pin (D) of line 13; a closing brace is missing}} 0}

test liberty-8.2 {values count mismatch fails the model} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    liberty_test::execute [info nameofexecutable] $liberty_test::script \
        -lib [file join $liberty_test::cases values_count.lib] -out [file join $liberty_test::folder tspc_hs.v]
} -cleanup {
    file delete -force $liberty_test::folder
} -match glob -result {1 {liberty: */values_count.lib:24: cell_rise has 2 values in row 2 for 3 index_2 points}}

test liberty-8.3 {cell missing from a later library fails} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    liberty_test::execute [info nameofexecutable] $liberty_test::script -lib $liberty_test::typical \
        -lib [file join $liberty_test::cases garbled_brace.lib] -out [file join $liberty_test::folder tspc_hs.v]
} -cleanup {
    file delete -force $liberty_test::folder
} -match glob -result {1 {liberty: */garbled_brace.lib:17: *}}

test liberty-8.4 {arc missing from a later library fails} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
    set liberty_test::edited [liberty_test::write_text [file join $liberty_test::folder edited.lib] \
        [string map {{related_pin : "B";} {related_pin : "A";}} [liberty_test::read_text $liberty_test::slow]]]
} -body {
    liberty_test::execute [info nameofexecutable] $liberty_test::script -lib $liberty_test::typical \
        -lib $liberty_test::edited -out [file join $liberty_test::folder tspc_hs.v]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {1 {verilog: library tspc_test__ss_100C_1v60 has no cell_rise of B to Q}}

test liberty-8.5 {usage without -out} -body {
    liberty_test::execute [info nameofexecutable] $liberty_test::script -lib $liberty_test::typical
} -result {2 {usage: tclsh scripts/verilog.tcl -lib LIB ?-lib LIB ...? -out FILE}}

# Flip-flop with reset: Liberty of the characteriser's form, model and clear
namespace eval liberty_test {
    variable reset [file join $cases dffr_typical.lib]

    variable reset_bench {`timescale 1ns/1ps
module bench;
    reg  D, CLK, RESET_B;
    wire Q;
    tspc_hs__dffr_1 dffr (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
    initial begin
        D = 1; CLK = 0; RESET_B = 0;
        #5 $display("reset at power-up %b", Q);
        RESET_B = 1;
        #5 CLK = 1;
        #5 $display("took D at the rising edge %b", Q);
        CLK = 0;
        #5 RESET_B = 0;
        #5 $display("clear while CLK is low %b", Q);
        CLK = 1;
        #5 $display("rising CLK while RESET_B is low %b", Q);
        CLK = 0;
        #5 RESET_B = 1;
        #5 $display("released while CLK is low %b", Q);
        CLK = 1;
        #5 $display("next rising edge %b", Q);
        RESET_B = 0;
        #5 $display("clear while CLK is high %b", Q);
        RESET_B = 1;
        #5 $display("released while CLK is high %b", Q);
        CLK = 0;
        #5 CLK = 1;
        #5 $display("rising edge after the release %b", Q);
        CLK = 0; RESET_B = 1'bx;
        #5 CLK = 1;
        #5 $display("rising edge with RESET_B unknown %b", Q);
        CLK = 0; RESET_B = 0;
        #5 $display("clear after an unknown state %b", Q);
        $finish;
    end
endmodule
}

    # RESET_B falls at 20 ns with Q high, Q sampled 2 ps before and after the delay
    proc clear_bench {delay} {
        set before [format %.3f [expr {$delay - 0.002}]]
        return [string map [list BEFORE $before] {`timescale 1ns/1ps
module bench;
    reg  D, CLK, RESET_B;
    wire Q;
    tspc_hs__dffr_1 dffr (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
    initial begin
        D = 1; CLK = 0; RESET_B = 1;
        #10 CLK = 1;
        #10 RESET_B = 0;
        #BEFORE $display("before %b", Q);
        #0.004 $display("after %b", Q);
        $finish;
    end
endmodule
}]
    }
}

test liberty-9.1 {OpenSTA and Yosys read the Liberty of the flip-flop with reset without a warning} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::commands [liberty_test::write_text [file join $liberty_test::folder read.tcl] \
        "read_liberty $liberty_test::reset\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"]
    list [liberty_test::execute sta -no_init -no_splash -exit $liberty_test::commands] \
        [liberty_test::execute yosys -q -p "read_liberty -lib $liberty_test::reset"]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{0 {cells 1}} {0 {}}}

test liberty-9.2 {the register clears while the clear input is high, at any clock} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::reset]]
    set liberty_test::lines [liberty_test::module_lines $liberty_test::text tspc_hs__dffr_1]
    set liberty_test::start [lsearch -glob $liberty_test::lines {*wire clear*}]
    lmap line [lrange $liberty_test::lines $liberty_test::start $liberty_test::start+12] {string trim $line}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{wire clear      = ~RESET_B;} {} {// Register with asynchronous clear} {always @(posedge clock or posedge clear or posedge notifier or negedge notifier)} {if (notifier !== notifier_seen) begin} {notifier_seen = notifier;} {IQ <= 1'bx;} {end else if (clear === 1'b1)} {IQ <= 1'b0;} {else if (clear !== 1'b0)} {IQ <= 1'bx;} else {IQ <= next_state;}}

test liberty-9.3 {simulation: Q is low while RESET_B is low whatever CLK does, and follows D after} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model [liberty_test::generate $liberty_test::folder $liberty_test::reset]
    liberty_test::simulate $liberty_test::model $liberty_test::reset_bench
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{reset at power-up 0} {took D at the rising edge 1} {clear while CLK is low 0} {rising CLK while RESET_B is low 0} {released while CLK is low 0} {next rising edge 1} {clear while CLK is high 0} {released while CLK is high 0} {rising edge after the release 1} {rising edge with RESET_B unknown x} {clear after an unknown state 0}}

test liberty-9.4 {with specify, Q falls the RESET_B => Q delay after RESET_B falls} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::model [liberty_test::generate $liberty_test::folder $liberty_test::reset]
    set liberty_test::delays [liberty_test::path_delays [liberty_test::read_text $liberty_test::model] tspc_hs__dffr_1]
    set liberty_test::delay [lindex [lsearch -inline -index 0 $liberty_test::delays RESET_B] 3]
    list $liberty_test::delays \
        [liberty_test::simulate $liberty_test::model [liberty_test::clear_bench $liberty_test::delay] -gspecify]
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{{CLK Q 0.133 0.133} {RESET_B Q 0.183 0.183}} {{before 1} {after 0}}}

test liberty-9.5 {recovery and removal in one check, the low pulse width of RESET_B} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::reset]]
    liberty_test::check_lines $liberty_test::text tspc_hs__dffr_1
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{$setuphold(posedge CLK, D, 0.180, -0.090, notifier);} {$recrem(posedge RESET_B, posedge CLK, 0.180, -0.090, notifier);} {$width(negedge RESET_B, 0.216, 0, notifier);}}

test liberty-9.6 {a removal without a recovery is a check of its own} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
    set liberty_test::edited [liberty_test::write_text [file join $liberty_test::folder edited.lib] \
        [string map {recovery_rising hold_falling} [liberty_test::read_text $liberty_test::reset]]]
} -body {
    set liberty_test::text [liberty_test::read_text [liberty_test::generate $liberty_test::folder $liberty_test::edited]]
    lsearch -inline -all -glob [liberty_test::check_lines $liberty_test::text tspc_hs__dffr_1] {*RESET_B*}
} -cleanup {
    file delete -force $liberty_test::folder
} -result {{$hold(negedge CLK, posedge RESET_B, 0.180, notifier);} {$removal(posedge RESET_B, posedge CLK, -0.090, notifier);} {$width(negedge RESET_B, 0.216, 0, notifier);}}

test liberty-9.7 {a preset, or a clear that names no pin, fails the model} -setup {
    set liberty_test::folder [liberty_test::temporary_folder]
    set liberty_test::text [liberty_test::read_text $liberty_test::reset]
    set liberty_test::preset [liberty_test::write_text [file join $liberty_test::folder preset.lib] \
        [string map {{clear : "!RESET_B";} {preset : "!RESET_B";}} $liberty_test::text]]
    set liberty_test::garbled [liberty_test::write_text [file join $liberty_test::folder garbled.lib] \
        [string map {{clear : "!RESET_B";} {clear : "!RESET";}} $liberty_test::text]]
} -body {
    lmap path [list $liberty_test::preset $liberty_test::garbled] {
        lindex [liberty_test::execute [info nameofexecutable] $liberty_test::script -lib $path \
            -out [file join $liberty_test::folder tspc_hs.v]] 1
    }
} -cleanup {
    file delete -force $liberty_test::folder
} -match glob -result {{verilog: */preset.lib:*: preset of the ff group of tspc_hs__dffr_1 is not modelled} {verilog: expression "!RESET": RESET is not a pin or state of the cell}}

namespace delete liberty_test
cleanupTests
