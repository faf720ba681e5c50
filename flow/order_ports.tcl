lassign $argv source target subcircuit
set ports [lrange $argv 3 end]

set file [open $source]
set text [read $file]
close $file
regsub -all {\n\+} $text { } text

set found 0
set lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $words 0] .SUBCKT] && [lindex $words 1] eq $subcircuit} {
        if {[lsort [lrange $words 2 end]] ne [lsort $ports]} {
            puts stderr "$source: $subcircuit has ports [lrange $words 2 end], expected $ports"
            exit 1
        }
        set line ".SUBCKT $subcircuit $ports"
        incr found
    }
    lappend lines $line
}
if {$found != 1} {
    puts stderr "$source: $found subcircuits named $subcircuit"
    exit 1
}

set file [open $target w]
puts -nonewline $file [join $lines \n]
close $file
