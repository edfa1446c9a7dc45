#------------------------------------------------------------------------------
# kit.test
# Kit cell netlists extracted from the kit's GDS
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval kit_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root scripts kit.tcl]
    variable latch  sky130_fd_sc_hs__dlxtp_1

    source [file join [file dirname [file normalize [info script]]] common.tcl]

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Exit code and kit lines of a kit.tcl run in Magic
    proc run {settings} {
        global env
        variable script
        set assignments {}
        dict for {name value} $settings {lappend assignments $name=$value}
        set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set command [list env {*}$assignments magic -dnull -noconsole -rcfile $rcfile $script]
        set status [catch {exec {*}$command < /dev/null 2>@1} output options]
        set code 0
        if {$status} {
            set error [dict get $options -errorcode]
            if {[lindex $error 0] ne "CHILDSTATUS"} {return -options $options $output}
            set code [lindex $error 2]
        }
        set lines [lsearch -all -inline -regexp [split $output \n] {^kit: }]
        return [list $code [join $lines \n]]
    }

    proc extract {cell folder args} {
        return [run [dict create KIT_CELLS $cell KIT_OUTPUT $folder {*}$args]]
    }

    # PIN names of one MACRO in the kit LEF
    proc lef_pins {cell} {
        global env
        set lef [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
        set inside 0
        set pins   {}
        foreach line [split [read_text $lef] \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
                set inside [expr {$name eq $cell}]
            } elseif {$inside && [regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
                lappend pins $pin
            }
        }
        return $pins
    }

    proc ports {netlist} {
        regexp -line {^\.subckt\s+(\S+)\s+(.*)$} [read_text $netlist] -> name ports
        return [list $name $ports]
    }

    proc transistors {netlist} {
        return [regexp -all -line {^X\S* .* sky130_fd_pr__[np]fet_\S+ } [read_text $netlist]]
    }

    proc ext_devices {path} {
        return [regexp -all -line {^device } [read_text $path]]
    }

    # GDSII record: length, type, data type, data
    proc record {type datatype {data ""}} {
        return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
    }

    # GDS of one empty structure named other
    proc write_other_gds {path} {
        set date  [binary format S12 {2024 1 1 0 0 0 2024 1 1 0 0 0}]
        # GDSII real8 of 1e-3 and 1e-9
        set units [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]
        set channel [open $path wb]
        puts -nonewline $channel [join [list \
            [record 0 2 [binary format S 600]] \
            [record 1 2 $date] \
            [record 2 6 other\0] \
            [record 3 5 $units] \
            [record 5 2 $date] \
            [record 6 6 other\0] \
            [record 7 0] \
            [record 4 0]] ""]
        close $channel
    }

    variable folder [temporary_folder]
    variable netlist [file join $folder $latch.spice]
}

# Latch from the kit, extracted once for the tests below
test kit-1.1 {dlxtp_1 extracts with 18 devices, all transistors} -body {
    kit_test::extract $kit_test::latch $kit_test::folder
} -match glob -result "0 {kit: $kit_test::latch, 18 devices, 18 transistors, *}"

test kit-1.2 {dlxtp_1 ports follow its LEF pins} -body {
    list [kit_test::ports $kit_test::netlist] [kit_test::lef_pins $kit_test::latch]
} -result [list [list $kit_test::latch {D Q GATE VGND VNB VPB VPWR}] {D Q GATE VGND VNB VPB VPWR}]

test kit-1.3 {dlxtp_1 transistors equal the devices Magic found} -body {
    list [kit_test::transistors $kit_test::netlist] \
        [kit_test::ext_devices [file join $kit_test::folder ext ${kit_test::latch}_flat.ext]]
} -result {18 18}

# Failures
test kit-2.1 {made-up cell fails and writes no netlist} -setup {
    set kit_test::scratch [kit_test::temporary_folder]
} -body {
    list {*}[kit_test::extract sky130_fd_sc_hs__nokit_1 $kit_test::scratch] \
        [glob -nocomplain -directory $kit_test::scratch *.spice]
} -cleanup {
    file delete -force $kit_test::scratch
} -result {1 {kit: sky130_fd_sc_hs__nokit_1 is not in the LEF} {}}

test kit-2.2 {missing GDS fails} -setup {
    set kit_test::scratch [kit_test::temporary_folder]
} -body {
    kit_test::extract $kit_test::latch $kit_test::scratch \
        KIT_GDS [file join $kit_test::scratch nofile.gds]
} -cleanup {
    file delete -force $kit_test::scratch
} -match glob -result {1 {kit: no kit file */nofile.gds}}

test kit-2.3 {LEF cell absent from the GDS fails} -setup {
    set kit_test::scratch [kit_test::temporary_folder]
    kit_test::write_other_gds [file join $kit_test::scratch other.gds]
} -body {
    kit_test::extract $kit_test::latch $kit_test::scratch \
        KIT_GDS [file join $kit_test::scratch other.gds]
} -cleanup {
    file delete -force $kit_test::scratch
} -match glob -result "1 {kit: $kit_test::latch is not in the GDS */other.gds}"

file delete -force $kit_test::folder

cleanupTests
