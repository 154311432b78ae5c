# The whole converter as transistors with its logic in d_cosim, as one ngspice deck.

namespace eval whole {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Copy of the corner header with the temperature (and the analog supply, if given) replaced,
# for a trim run away from the corner's own point.
proc whole::header_at {header_path temperature {vdd ""}} {
    set channel [open $header_path r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temperature" text]
    if {$count != 1} {
        error "the header $header_path has $count .temp lines, expected exactly one"
    }
    if {$vdd ne ""} {
        set count [regsub -all -line {^\.param vdd=\S+\s*$} $text ".param vdd=$vdd" text]
        if {$count != 1} {
            error "the header $header_path has $count .param vdd lines, expected exactly one"
        }
    }
    return $text
}

# Copy of a netlist with self-heating off (selft=0) on every npn13G2 instance, written to out_path.
proc whole::without_self_heating {netlist_path out_path} {
    set channel [open $netlist_path r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line -nocase {^(x\S+\s+(?:\S+\s+){4}npn13G2\M.*?)\s*$} $text {\1 selft=0} text]
    if {$count == 0} {
        error "the netlist $netlist_path has no npn13G2 instance"
    }
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
    return $count
}

# Deck text. Options: header (text), netlist (path), stop_us, release_us, saves, control, and
# optionally ramp_us (supplies ramped from 0 V, default 0 for supplies up at the start),
# clock (running or held, default running), reset_edge_ns (RST_N starts high and falls then,
# default 0 for low from the start) and stop_when (the run's stop condition, default the logic's
# finished flag).
proc whole::deck {options} {
    variable root
    set ramp_us 0
    set clock running
    set reset_edge_ns 0
    set stop_when "v(finished) > 0.6"
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set vvp [file join $root build rtl mt_ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing: run make rtl"
    }
    dict with options {}
    set lines [list "Mako-Therm whole converter with its logic" $header \
        ".include $netlist" \
        ".include [file join $root cells mt_loops.spice]" \
        ".include [file join $root cells mt_afe.spice]" \
        ".include $stdcells"]

    lappend lines {
* SUPPLIES
Vvdda vdda_src 0 PWL(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1e-12)} {vdd})
Rvdda vdda_src vdda 1
Vvddd vddd_src 0 PWL(0 {ramp > 0 ? 0 : vddd} {max(ramp, 1e-12)} {vddd})
Rvddd vddd_src vddd 1
* The bench's own drivers and loads have a supply apart, so that i(vvddd) is the front end's.
Vvddd_tb vddd_tb 0 PWL(0 {ramp > 0 ? 0 : vddd} {max(ramp, 1e-12)} {vddd})
Vvss vss 0 0

* CLOCK, RESET AND MODE PINS
* The clock stays an analog source with real edges. Made as events (d_osc), it let ngspice reject
* timesteps after d_cosim had moved on, and the run failed on a time reversal in the Icarus shim.
@CLOCK@
Rclk clk_src clk_pin 1k
* The clock pin's load is the input capacitance of the logic's clock buffer. A transistor
* buffer here switched at every edge and made the run three times slower.
Cclk_pin clk_pin vss 3f
@RESET@
Rrst rst_src rst_pin 1k
Rmode mode_pin vss 1k
Xrst_load rst_pin vddd_tb vss rst_load_out sg13g2_buf_1_load
Xmode_load mode_pin vddd_tb vss mode_load_out sg13g2_buf_1_load

* ANALOG FRONT END
Xafe vdda vddd vss pm s0 s1 s2 s3 x swap cmp mt_afe
Xcmp_load cmp vddd_tb vss cmp_load_out sg13g2_buf_1_load

* LOGIC IN D_COSIM
* A bridge with no band between its thresholds, because a level between them reads as X and
* gives a second posedge.
abridge_in [clk_pin rst_pin mode_pin cmp] [dclk drst dmode dcmp] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
actrl [dclk drst dmode dcmp] [dpm ds0 ds1 ds2 ds3 dx dswap dfinished dcounting] ctrl
abridge_out [dpm ds0 ds1 ds2 ds3 dx dswap dfinished dcounting] [pm_drv s0_drv s1_drv s2_drv s3_drv x_drv swap_drv finished counting] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
Rfinished finished vss 1meg
Rcounting counting vss 1meg

* Standard-cell drivers give the logic's outputs their real source impedance and edges.
Xdrv_pm pm_drv vddd_tb vss pm sg13g2_buf_1_load
Xdrv_s0 s0_drv vddd_tb vss s0 sg13g2_buf_1_load
Xdrv_s1 s1_drv vddd_tb vss s1 sg13g2_buf_1_load
Xdrv_s2 s2_drv vddd_tb vss s2 sg13g2_buf_1_load
Xdrv_s3 s3_drv vddd_tb vss s3 sg13g2_buf_1_load
Xdrv_x x_drv vddd_tb vss x sg13g2_buf_1_load
Xdrv_swap swap_drv vddd_tb vss swap sg13g2_buf_1_load

.subckt sg13g2_buf_1_load a vddd vss y
Xbuf y a vddd vss sg13g2_buf_1
.ends
}
    lappend lines ".model ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
    if {$clock ni {running held}} {
        error "clock must be running or held, not $clock"
    }
    lappend lines ".param release=[expr {$release_us * 1e-6}] ramp=[expr {$ramp_us * 1e-6}]"
    # A held clock is a plain level, because a pulse source of 0 V still puts a breakpoint at every edge.
    set source [expr {$clock eq "running" ? "PULSE(0 {vddd} 10n 1n 1n 24n 50n)" : "0"}]
    # Verilog resets a flop on the edge of its asynchronous reset, not on its level, so with the
    # clock held RST_N must fall once after time 0 to reset the logic as its level does in silicon.
    if {$reset_edge_ns > 0} {
        set reset "PWL(0 {vddd} ${reset_edge_ns}n {vddd} [expr {$reset_edge_ns + 1}]n 0 {release} 0 {release+1n} {vddd})"
    } else {
        set reset "PWL(0 0 {release} 0 {release+1n} {vddd})"
    }
    set lines [lmap line $lines {string map [list @CLOCK@ "Vclk clk_src 0 $source" @RESET@ "Vrst rst_src 0 $reset"] $line}]
    lappend lines ".control" "set num_threads=1" "save $saves"
    lappend lines "stop when $stop_when"
    lappend lines "tran 20n ${stop_us}u"
    lappend lines {*}$control
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# CONVERSIONS
# One fast conversion from a supply ramp, with vc for the charge left on C and the simulator's own
# counts of the run.
proc whole::conversion_deck {header netlist} {
    return [whole::deck [dict create header $header netlist $netlist \
        stop_us 160 ramp_us 2 release_us 4 saves "v(finished) v(xafe.vc)" \
        control {"set wr_singlescale" "wrdata vc.txt v(xafe.vc)" "rusage traniter tranpoints trantime"}]]
}

# The counted conversion of a run folder with mu corrected for the charge left on C
proc whole::conversion_result {run_folder} {
    set log [mu::read_log [file join $run_folder ctrl_counts.log]]
    set result [mu::conversion $log]
    lassign [mu::read_wave [file join $run_folder vc.txt] 1e9] times values
    dict set result corrected [mu::charge_left $log $times $values]
    dict set result cycle [lindex [mu::counted_cycle $log] 2]
    return $result
}

# SUPPLY CURRENT
# The run stops once state 0, the first counted state, has closed and its done line is in the
# count log. x rises at that close, together with PM, and cmp rises at the end of the charge phase
# that follows. Stopping on x alone would leave the done line, written one clock later, unwritten.
proc whole::supply_deck {header netlist} {
    set measures {
        "meas tran t_open when v(counting)=0.6 rise=1"
        "meas tran t_close when v(x)=0.6 rise=1"
        "meas tran idd_vdda avg i(vvdda) from=$&t_open to=$&t_close"
        "meas tran idd_vddd_afe avg i(vvddd) from=$&t_open to=$&t_close"
        "echo \"t_open_s = $&t_open\""
        "echo \"t_close_s = $&t_close\""
        "echo \"vdda_current_a = $&idd_vdda\""
        "echo \"vddd_afe_current_a = $&idd_vddd_afe\""
        "rusage traniter tranpoints trantime"
    }
    return [whole::deck [dict create header $header netlist $netlist \
        stop_us 80 ramp_us 2 release_us 4 saves "v(counting) v(x) v(cmp) i(vvdda) i(vvddd)" \
        stop_when "v(x) > 0.6 when v(cmp) > 0.6" control $measures]]
}
