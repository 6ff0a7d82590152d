# routed timing of pgctl at both corners with the wire parasitics of 6_final.spef; run by openroad from the
# project root after make lib, and writes 7_sta_<corner>.rpt and 7_sta_<corner>_paths.rpt in $::env(BLOCK_DIR)
set corners {typ slow}
set liberty(typ) build/lib/ughvsync_typ_3p30V_25C.lib
set liberty(slow) build/lib/ughvsync_slow_3p00V_125C.lib

# stated operation of the block
set period 25.0
set input_transition 0.4
# the input delay holds for the hold checks too, and DIN must not change before the hold time of sw_reg_0
# after sw_clk, which lags CLK by u_clkbuf
set input_share 0.4
set output_share 0.4
set output_load 0.05
set outputs {SLEEP_ACK AWAKE READY REV0 DOUT}

foreach corner $corners {
    read_liberty $liberty($corner)
}
read_db $::env(BLOCK_DIR)/6_final.odb

# one copy of the parasitics for each scene, because each is reduced with its own corner's drivers
foreach corner $corners {
    read_spef -name $corner $::env(BLOCK_DIR)/6_final.spef
    define_scene $corner -mode default -liberty [file rootname [file tail $liberty($corner)]] -spef $corner
}

# parasitics
# an output without loads (the unused Q_N pins) has no wire and stays unannotated; any other gap is an error
foreach corner $corners {
    sta::redirect_string_begin
    report_parasitic_annotation -name $corner -report_unannotated
    set annotation [sta::redirect_string_end]
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.} \
            $annotation -> unannotated listed partial]} {
        error "routed sta: cannot read the parasitic annotation of corner $corner"
    }
    if {$partial > 0 || [llength $listed] != $unannotated} {
        error "routed sta: $partial drivers partially annotated at $corner\n$annotation"
    }
    foreach driver $listed {
        set net [get_nets -quiet -of_objects [get_pins $driver]]
        if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] != 1} {
            error "routed sta: $driver drives loads but has no parasitics at $corner"
        }
    }
}

# constraints
create_clock -name clk -period $period [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition $input_transition [all_inputs]
set_input_delay [expr {$input_share * $period}] -clock clk [get_ports DIN]
set_output_delay [expr {$output_share * $period}] -clock clk [get_ports $outputs]
set_load $output_load [get_ports $outputs]

# SLEEP_REQ and RESET_B take the same input delay only so that their false paths below match real paths
set_input_delay [expr {$input_share * $period}] -clock clk [get_ports {SLEEP_REQ RESET_B}]

# SLEEP_REQ comes from a requester on another clock and is sampled by u_reqsync alone, and RESET_B is
# released asynchronously to CLK into u_rstsync alone, whose second stage samples the first one edge
# later. Both paths into the synchronisers are false, and the build fails if a port reaches anything else.
set exceptions {
    {SLEEP_REQ u_reqsync/D}
    {RESET_B u_rstsync/RESET_B}
}
foreach exception $exceptions {
    lassign $exception port pin
    set path [list -from [get_ports $port] -to [get_pins $pin]]
    if {[llength [find_timing_paths {*}$path -path_delay min_max]] == 0} {
        error "routed sta: no path from $port to $pin for its false path"
    }
    set_false_path {*}$path
    if {[llength [find_timing_paths -from [get_ports $port] -path_delay min_max]] > 0} {
        error "routed sta: $port reaches a timed endpoint besides $pin"
    }
}

# worst path to every endpoint, by kind
set kinds {setup hold recovery removal}
array set kind_of {setup setup {output setup} setup hold hold {output hold} hold recovery recovery removal removal}
foreach corner $corners {
    set found {}
    foreach delay {max min} {
        foreach path_end [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 100000 \
                -endpoint_path_count 1 -sort_by_slack] {
            set role [$path_end check_role]
            if {![info exists kind_of($role)]} {
                error "routed sta: unexpected $role check at [get_full_name [$path_end pin]]"
            }
            set start [get_full_name [[[$path_end path] start_path] pin]]
            lappend found [list $kind_of($role) [format %.4f [expr {[$path_end slack] * 1e9}]] \
                [get_full_name [$path_end pin]] [lindex [split $start /] 0]]
        }
    }

    set report [open $::env(BLOCK_DIR)/7_sta_$corner.rpt w]
    puts $report "corner $corner"
    puts $report "# liberty $liberty($corner), parasitics 6_final.spef, clock CLK $period ns propagated"
    puts $report "# input delay $input_share of the period on DIN, output delay $output_share of the period\
        and load $output_load pF on $outputs"
    puts $report "# kind, slack in ns, endpoint, startpoint"
    foreach kind $kinds {
        set lines [lsearch -all -inline -index 0 $found $kind]
        if {[llength $lines] == 0} {
            puts $report "$kind none"
        }
        foreach line $lines {
            puts $report [join $line " "]
        }
    }
    close $report

    sta::redirect_file_begin $::env(BLOCK_DIR)/7_sta_${corner}_paths.rpt
    report_checks -scenes $corner -path_delay min_max -group_path_count 1 -format full_clock_expanded \
        -fields {capacitance slew} -digits 3
    report_check_types -max_slew -max_capacitance -violators
    sta::redirect_file_end
}
