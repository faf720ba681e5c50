# Runs each tcltest file in its own interpreter and adds up the results.
set passed 0
set failed 0
foreach path $argv {
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        puts "$path: did not finish"
        incr failed
        continue
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$path: no result line"
        incr failed
        continue
    }
    if {$fail} { puts $output }
    puts [format "%-28s %3d passed %3d failed" [file tail $path] $pass $fail]
    incr passed $pass
    incr failed $fail
}
if {!$passed && !$failed} {
    puts "no tests ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
