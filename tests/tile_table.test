package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts tile_table.tcl]

set cases [file join [file dirname [info script]] cases tile]

test figures_in_order {every printed value is kept, in the order printed} -body {
    set figures [tile_table::read_figures [file join $cases system_high tt]]
    list [dict get $figures wake_ns] [dict get $figures ring_q] [llength [dict get $figures cm_error_mv]]
} -result {{250.5 190} 5.2 4}

test ranges_not_swapped {the high range is the first column and the low range the second} -body {
    set text [tile_table::main $cases tt]
    list [regexp {f0 from the ring-down \(MHz\)\s+\| 25.100\s+\| 6.300} $text] \
        [regexp {wake, ENABLE to READY[^|]*\| 250.5 / 190.0\s+\| 850.0 / 700.0} $text]
} -result {1 1}

test missing_figure_fails {a run that printed no ring_q is an error} -body {
    set folder [makeDirectory partial]
    foreach bench {system_high system_low system_low_rewake} {
        file mkdir [file join $folder $bench tt]
        set handle [open [file join $folder $bench tt run.log] w]
        puts $handle "wake_ns = 200"
        close $handle
    }
    catch {tile_table::main $folder tt}
} -result 1

test garbled_value_fails {a figure that is no number is an error} -body {
    set folder [makeDirectory garbled]
    set handle [open [file join $folder run.log] w]
    puts $handle "wake_ns = soon"
    close $handle
    catch {tile_table::read_figures $folder}
} -result 1

test low_range_joined {the low range's two benches give one column, first wake first} -body {
    set text [tile_table::main $cases tt]
    regexp {sleep current \(uA\)[^|]*\| 0.300 / 0.350\s+\| 0.310 / 0.330} $text
} -result 1

test missing_folder_fails {a corner that did not run is an error} -body {
    catch {tile_table::main $cases slow_cold}
} -result 1

cleanupTests
