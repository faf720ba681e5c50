package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_linearity_test_[pid]]
source [file join [file dirname [info script]] .. scripts model_linearity.tcl]

proc run_folders {model transistor} {
    set spec [makeDirectory spec]
    file mkdir [file join $spec model tt] [file join $spec twotone_tran tt]
    makeFile $model [file join $spec model tt command.log]
    makeFile $transistor [file join $spec twotone_tran tt post.log]
    return $spec
}

set model_log "im3_10mv_dbc = -45.1\nim3_10mv_dbc = -43.0\nim3_20mv_dbc = -32.9\nim3_20mv_dbc = -31.6\nim3_dbc = -18.0\nim3_dbc = -20.4\n"
set transistor_log "im3_10mv_dbc = -47.1\nim3_10mv_dbc = -46.7\nim3_50mv_dbc = -17.4\nim3_50mv_dbc = -20.2\n"

test rows {both levels, lower product first} -body {
    model_linearity::main [run_folders $model_log $transistor_log]
} -cleanup { removeDirectory spec } -result "tone_mv,model_lower_dbc,model_upper_dbc,transistor_lower_dbc,transistor_upper_dbc\n10,-45.1,-43.0,-47.1,-46.7\n50,-18.0,-20.4,-17.4,-20.2\n"

test missing-level {a transistor level that did not print fails} -body {
    model_linearity::main [run_folders $model_log "im3_10mv_dbc = -47.1\nim3_10mv_dbc = -46.7\n"]
} -cleanup { removeDirectory spec } -returnCodes error -match glob -result {*no figure im3_50mv_dbc*}

test one-product {a level with one product fails} -body {
    model_linearity::main [run_folders "im3_10mv_dbc = -45.1\nim3_dbc = -18.0\nim3_dbc = -20.4\n" $transistor_log]
} -cleanup { removeDirectory spec } -returnCodes error -match glob -result {*printed 1 times*}

test garbled {a figure that is not a number fails} -body {
    model_linearity::main [run_folders "im3_dbc = nan\n" $transistor_log]
} -cleanup { removeDirectory spec } -returnCodes error -match glob -result {*not a number*}

cleanupTests
