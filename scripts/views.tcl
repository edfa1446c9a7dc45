#------------------------------------------------------------------------------
# views.tcl
# GDS, LEF, CDL and extraction of each cell in Magic
#------------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/views.tcl
# Magic opens extra command-line words as layouts, so the cells come in VIEWS_CELLS.
set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
foreach folder {gds lef cdl ext} {file mkdir [file join $build $folder]}

foreach cell $env(VIEWS_CELLS) {
    set source [file join $root cells $cell $cell.mag]
    if {![file exists $source]} {
        puts stderr "views: no layout $source"
        exit 1
    }
    load $source
    select top cell

    # GDS
    gds write [file join $build gds $cell.gds]

    # LEF abstract
    lef write [file join $build lef $cell.lef]

    # Extraction and CDL
    cd [file join $build ext]
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice -o [file join $build cdl $cell.cdl] $cell.ext
    ext2spice cthresh 0
    ext2spice -o [file join $build ext $cell.spice] $cell.ext
    cd $root
    puts "views: $cell"
}
quit -noprompt
