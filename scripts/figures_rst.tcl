# Reader for spec/values.csv, which signoff sim and signoff run leave in their out folder, and
# the reStructuredText list tables that the doc generators write.

package require csv

namespace eval values_csv {}
namespace eval rst {}

# Rows of {row where value unit netlist}, in the order of the file.
proc values_csv::rows {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: unexpected header: [lindex $lines 0]" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "$path: expected 5 fields: $line" }
        if {![string is double -strict [lindex $fields 2]]} { error "$path: not a number: $line" }
        lappend rows $fields
    }
    return $rows
}

proc rst::list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}
