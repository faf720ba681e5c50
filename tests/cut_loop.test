package require tcltest
namespace import ::tcltest::*

set here [file dirname [info script]]
set script [file join $here .. scripts cut_loop.tcl]
set hier [file join $here cases cut_loop_hier.spice]
set flat [file join $here cases cut_loop_flat.spice]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cut_loop_test.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# HELPERS
proc line_of {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} { return [join $words] }
    }
    return {}
}

proc gate_of {text device} {
    return [lindex [line_of $text $device] 2]
}

proc header_of {text} {
    return [line_of $text .subckt]
}

proc notes {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\* (\S+): (.*)$} $line -> net devices]} { dict set found $net $devices }
    }
    return $found
}

# Sum of w over the devices whose gate went to NET_probe.
proc cut_width {text net} {
    set total 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 2] ne "${net}_probe"} { continue }
        foreach word $words {
            if {[regexp {^w=(.+)$} $word -> w]} { set total [expr {$total + $w}] }
        }
    }
    return $total
}

# Exit status and the message of the command line tool.
proc run {args} {
    set status [catch {exec tclsh $::script {*}$args} output]
    return [list $status $output]
}

# HIERARCHICAL SCHEMATIC
test hier_booster_n {the NMOS cascode gates move to the probe nets, the booster keeps its outputs} -body {
    set text [cut_loop::cut $hier amp amp_cut_bn {ncas_gp ncas_gn}]
    list [header_of $text] [gate_of $text XMNCP] [gate_of $text XMNCN] [line_of $text Xbn]
} -result {{.subckt amp_cut_bn VDD VSS INP INN OUTP OUTN IB VCM ncas_gp ncas_gp_probe ncas_gn ncas_gn_probe} ncas_gp_probe ncas_gn_probe {Xbn VDD VSS foldp foldn ncas_gp ncas_gn IB booster_n}}

test hier_booster_p {the PMOS cascode gates move to the probe nets} -body {
    set text [cut_loop::cut $hier amp amp_cut_bp {pcas_gp pcas_gn}]
    list [gate_of $text XMPCP] [gate_of $text XMPCN] [line_of $text Xbp] [notes $text]
} -result {pcas_gp_probe pcas_gn_probe {Xbp VDD VSS topp topn pcas_gp pcas_gn nbias booster_p} {pcas_gp_probe XMPCP pcas_gn_probe XMPCN}}

test hier_cmfb {both CM sinks move, the CMFB call keeps its output} -body {
    set text [cut_loop::cut $hier amp amp_cut_cm cm_ctrl]
    list [gate_of $text XMCP] [gate_of $text XMCN] [line_of $text Xcm] [notes $text]
} -result {cm_ctrl_probe cm_ctrl_probe {Xcm VDD VSS OUTP OUTN VCM cm_ctrl nbias cmfb} {cm_ctrl_probe {XMCP XMCN}}}

test hier_rest_unchanged {every other line of the subcircuit is copied as it was} -body {
    set text [cut_loop::cut $hier amp amp_cut_cm cm_ctrl]
    lassign [cut_loop::read_subckt $hier amp] header body
    set changed {}
    foreach line $body {
        if {[string first "\n$line\n" $text] < 0} { lappend changed [lindex $line 0] }
    }
    list $changed [regexp -all -line {^\.subckt} $text] [regexp -all -line {^\.ends amp_cut_cm$} $text]
} -result {{XMCP XMCN} 1 1}

test net_is_port {a loop net that is already a port fails} -body {
    cut_loop::cut $hier booster_n booster_n_cut OUTP
} -returnCodes error -match glob -result {*OUTP is a port of booster_n}

# FLAT EXTRACTION
test flat_booster_n {cascodes cut, booster drains and diodes kept in either orientation} -body {
    set text [cut_loop::cut $flat amp amp_cut_bn {ncas_gp ncas_gn}]
    list [header_of $text] [notes $text] [gate_of $text X21] [line_of $text X22] [line_of $text X20] [line_of $text Cw1]
} -result {{.subckt amp_cut_bn VDD VSS INP INN OUTP OUTN IB VCM ncas_gp ncas_gp_probe ncas_gn ncas_gn_probe} {ncas_gp_probe X12 ncas_gn_probe X13} ncas_gp {X22 VSS ncas_gn ncas_gn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1} {X20 xbn_tail foldn ncas_gp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35} {Cw1 ncas_gp VSS 1.874e-15}}

test flat_booster_p {PMOS cascodes cut, the booster loads stay} -body {
    set text [cut_loop::cut $flat amp amp_cut_bp {pcas_gp pcas_gn}]
    list [notes $text] [gate_of $text X28] [gate_of $text X29] [line_of $text Cw4]
} -result {{pcas_gp_probe X14 pcas_gn_probe X15} pcas_gp pcas_gn {Cw4 pcas_gp VDD 8.12e-16}}

test flat_cmfb_diode_kept {every CM sink finger is cut, the CMFB's diode and mirror stay} -body {
    set text [cut_loop::cut $flat amp amp_cut_cm cm_ctrl]
    list [notes $text] [gate_of $text X36] [line_of $text X35] [gate_of $text X9] [line_of $text Cw6]
} -result {{cm_ctrl_probe {X8 X9 X10 X11}} cm_ctrl {X35 cm_ctrl xcm_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1} cm_ctrl_probe {Cw6 cm_ctrl VSS 2.416e-15}}

test flat_matches_hier {each cut net takes the same gate width in both netlists} -body {
    set widths {}
    foreach net {ncas_gp ncas_gn pcas_gp pcas_gn cm_ctrl} {
        set h [cut_loop::cut $hier amp amp_cut $net]
        set f [cut_loop::cut $flat amp amp_cut $net]
        lappend widths $net [cut_width $h $net] [cut_width $f $net]
    }
    set widths
} -result {ncas_gp 4.0 4.0 ncas_gn 4.0 4.0 pcas_gp 6.0 6.0 pcas_gn 6.0 6.0 cm_ctrl 8.0 8.0}

# OTHER FORMS
test rc_pieces {gates on pieces of the net are cut, a diode on a piece stays} -body {
    set path [makeFile {.subckt amp VDD VSS OUT
X0 OUT ncas_gp__2 fold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X1 ncas_gp__1 ncas_gp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 ncas_gp VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
R0 ncas_gp ncas_gp__1 12.5
R1 ncas_gp__1 ncas_gp__2 8.1
.ends amp
} pieces.spice]
    set text [cut_loop::cut $path amp amp_cut ncas_gp]
    list [notes $text] [line_of $text R1]
} -result {{ncas_gp_probe X0} {R1 ncas_gp__1 ncas_gp__2 8.1}}

test m_lines_and_comments {M devices, spaced parameters, units and inline comments are read} -body {
    set path [makeFile {* M form
.SUBCKT AMP VDD VSS OUT
M1 OUT NCAS_GP FOLD VSS nfet_01v8 W = 4u L=0.25u $ cascode
m2 fold bias VSS VSS nfet_01v8 w=4u l=1u ; sink
xb VDD VSS fold ncas_gp booster
.ENDS
} mforms.spice]
    set text [cut_loop::cut $path amp amp_cut ncas_gp]
    list [header_of $text] [line_of $text M1] [line_of $text xb]
} -result {{.subckt amp_cut VDD VSS OUT ncas_gp ncas_gp_probe} {M1 OUT ncas_gp_probe FOLD VSS nfet_01v8 W=4u L=0.25u} {xb VDD VSS fold ncas_gp booster}}

test parameters_stay_last {subcircuit parameters follow the added ports} -body {
    set path [makeFile {.subckt amp VDD VSS OUT params: scale=1
X0 OUT g fold VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.25
X1 VDD VSS g aux
.ends amp
} params.spice]
    set text [cut_loop::cut $path amp amp_cut g]
    list [header_of $text] [gate_of $text X0]
} -result {{.subckt amp_cut VDD VSS OUT g g_probe params: scale=1} g_probe}

# LIFT
test lift_brings_probes_out {each named instance calls its cut copy with its nets as ports} -body {
    set text [cut_loop::lift $hier pair pair_cut {Xa=amp_cut_cm:cm_ctrl Xb=amp_cut_bn:ncas_gp,ncas_gn}]
    list [header_of $text] [line_of $text Xa] [line_of $text Xb]
} -result {{.subckt pair_cut A B IB VCM VDD VSS a_cm_ctrl a_cm_ctrl_probe b_ncas_gp b_ncas_gp_probe b_ncas_gn b_ncas_gn_probe} {Xa VDD VSS A B x1 y1 IB VCM a_cm_ctrl a_cm_ctrl_probe amp_cut_cm} {Xb VDD VSS x1 y1 x2 y2 IB VCM b_ncas_gp b_ncas_gp_probe b_ncas_gn b_ncas_gn_probe amp_cut_bn}}

test lift_missing_instance {an instance that is not there is an error} -body {
    cut_loop::lift $hier pair pair_cut {Xc=amp_cut_cm:cm_ctrl}
} -returnCodes error -match glob -result {*no instance Xc in pair}

test lift_garbled_spec {a spec without a cell is an error} -body {
    cut_loop::lift $hier pair pair_cut {Xa:cm_ctrl}
} -returnCodes error -match glob -result {cannot read Xa:cm_ctrl*}

# COMMAND LINE
test command_line_writes_copy {the tool prints the cut copy and exits 0} -body {
    lassign [run cut $flat amp amp_cut_cm cm_ctrl] status output
    list $status [header_of $output]
} -result {0 {.subckt amp_cut_cm VDD VSS INP INN OUTP OUTN IB VCM cm_ctrl cm_ctrl_probe}}

test missing_file {a netlist that is not there fails} -body {
    run cut [file join [temporaryDirectory] no_such.spice] amp amp_cut cm_ctrl
} -match glob -result {1 {cut_loop: cannot read *no_such.spice}}

test missing_subckt {a subcircuit that is not there fails} -body {
    run cut $flat ota ota_cut cm_ctrl
} -match glob -result {1 {cut_loop: *no .subckt ota}}

test missing_net {a net that is not in the subcircuit fails} -body {
    run cut $flat amp amp_cut ncas_g
} -match glob -result {1 {cut_loop: *no net ncas_g in amp}}

test no_gate_cut {a net that drives no gate fails} -body {
    run cut $hier amp amp_cut topp
} -match glob -result {1 {cut_loop: *no transistor in amp has its gate on topp*}}

test probe_name_taken {a net already called NET_probe fails} -body {
    set path [makeFile {.subckt amp VDD VSS OUT
X0 OUT g fold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
C0 g_probe VSS 1f
.ends amp
} taken.spice]
    run cut $path amp amp_cut g
} -match glob -result {1 {cut_loop: *already has a net g_probe}}

test garbled_transistor {a transistor with three nodes fails} -body {
    set path [makeFile {.subckt amp VDD VSS OUT
X0 OUT ncas_gp sky130_fd_pr__nfet_01v8 w=4 l=0.25
.ends amp
} three.spice]
    run cut $path amp amp_cut ncas_gp
} -match glob -result {1 {cut_loop: a transistor needs four nodes: X0 OUT ncas_gp*}}

test garbled_parameters {a bare word among the parameters fails} -body {
    set path [makeFile {.subckt amp VDD VSS OUT
X0 OUT ncas_gp fold VSS sky130_fd_pr__nfet_01v8 w=4 0.25
.ends amp
} bare.spice]
    run cut $path amp amp_cut ncas_gp
} -match glob -result {1 {cut_loop: cannot read: X0 OUT*}}

test garbled_no_ends {a subcircuit that never ends fails} -body {
    set path [makeFile {.subckt amp VDD VSS OUT
X0 OUT ncas_gp fold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
} open.spice]
    run cut $path amp amp_cut ncas_gp
} -match glob -result {1 {cut_loop: *amp has no .ends}}

test garbled_binary {a file that is not a netlist fails} -body {
    set path [makeFile "\x00\x01garbage\n+ more" noise.spice]
    run cut $path amp amp_cut ncas_gp
} -match glob -result {1 {cut_loop: *}}

test no_arguments {the tool prints its usage and fails} -body {
    run cut $flat amp
} -match glob -result {1 {cut_loop: usage: *}}

cleanupTests
file delete -force $scratch
