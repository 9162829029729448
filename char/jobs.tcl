source [file join [file dirname [file normalize [info script]]] library.tcl]

# Prints CELL/JOB for every job of the named cells, for make
if {[catch {
    set jobs {}
    foreach cell $argv {
        foreach job [char::jobs $cell] {
            lappend jobs $cell/$job
        }
    }
    puts [join $jobs]
} message]} {
    puts stderr $message
    exit 1
}
