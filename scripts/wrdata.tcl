# Reader for the columns that ngspice's wrdata writes.

namespace eval wrdata {}

# Rows of numbers, each with exactly $columns entries. Header lines (starting
# with a letter) are skipped; anything else that is not a number is an error.
proc wrdata::read_rows {path columns} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set rows {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} { continue }
        if {[string is alpha -strict [string index [lindex $words 0] 0]]} { continue }
        if {[llength $words] != $columns} { error "$path: expected $columns columns: $line" }
        foreach word $words {
            if {![string is double -strict $word]} { error "$path: not a number: $line" }
        }
        lappend rows $words
    }
    return $rows
}

# The run folder of a post-processor: its argument, else the one signoff names,
# else the current folder.
proc wrdata::run_folder {arguments} {
    if {[llength $arguments]} { return [lindex $arguments 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return $::env(SIGNOFF_DIR) }
    return [pwd]
}
