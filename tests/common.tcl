#------------------------------------------------------------------------------
# common.tcl
# Helpers shared by the test files
#------------------------------------------------------------------------------

# Sourced inside a test file's namespace, so the procedures land there

proc temporary_folder {} {
    set channel [file tempfile path tspc_hs_test]
    close $channel
    file delete $path
    file mkdir $path
    return $path
}
