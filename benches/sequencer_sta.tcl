read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)
set_propagated_clock [all_clocks]

# PARASITICS
# Only a driver left without a net, such as the tree's dummy load, may lack its wire.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation \n] {
    set pin [string trim $line]
    if {$pin eq "" || [string match Found* $pin]} {
        continue
    }
    set terminal [[ord::get_db_block] findITerm $pin]
    if {$terminal eq "NULL" || [$terminal getNet] ne "NULL"} {
        puts stderr "no parasitics on the net of $pin"
        exit 1
    }
}

# SLACK
# Recovery, removal and the clock gating checks of the pin gate count with setup and hold.
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
