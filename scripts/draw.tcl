#------------------------------------------------------------------------------
# draw.tcl
# Writes cell layouts from their Tcl sources
#------------------------------------------------------------------------------

# tclsh scripts/draw.tcl OUTDIR CELL...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]

lassign $argv outdir
file mkdir $outdir
foreach cell [lrange $argv 1 end] {
    source [file join $root cells $cell $cell.tcl]
    template::save [file join $outdir $cell.mag]
}
