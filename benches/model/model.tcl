# =============================================================================
# model.tcl    Channel model against transistor block runs
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# signoff starts the command in the project's root
set root [pwd]
set bench_dir [file join $root benches model]

# -----------------------------------------------------------------------------
# Step plan
# -----------------------------------------------------------------------------

# Every step starts 1.2 uA on the other side of the trip, as in the delay
# bench. The 0.8 uA overdrive is the delay bench's own step. It runs first,
# after the longest hold, and stays out of the fit, so the model meets it
# between fitted points.
set start_a      1.2e-6
set fit_steps    {0.2e-6 0.5e-6 1.0e-6 2.0e-6 5.0e-6}
set bench_step   0.8e-6
set column_r     200.0e3
set lead_s       100.0e-9
set settle_s     60.0e-9
set decide_s     80.0e-9
set edge_s       0.5e-9
set margin_s     1.0e-9
set model_hold_s 300.0e-9

# Returns the PWL points about itrip and the edges to measure, each as
# {name edge overdrive step_time before after}.
proc step_plan {} {
    global start_a fit_steps bench_step lead_s settle_s decide_s edge_s margin_s
    set points [list 0 "{itrip-[format %g $start_a]}"]
    set edges {}
    set time $lead_s
    set level "{itrip-[format %g $start_a]}"
    set index 0
    foreach overdrive [concat [list $bench_step] $fit_steps] {
        set kind [expr {$index == 0 ? "bench" : "fit"}]
        incr index
        foreach {edge target far} [list \
                rise "{itrip+[format %g $overdrive]}" "{itrip+[format %g $start_a]}" \
                fall "{itrip-[format %g $overdrive]}" "{itrip-[format %g $start_a]}"] {
            lappend points [format %.9g $time] $level
            lappend points [format %.9g [expr {$time + $edge_s}]] $target
            lappend edges [list ${kind}_${edge} $edge $overdrive $time \
                    [expr {$time - $margin_s}] [expr {$time + $decide_s - $margin_s}]]
            set time [expr {$time + $decide_s}]
            lappend points [format %.9g $time] $target
            lappend points [format %.9g [expr {$time + $edge_s}]] $far
            set level $far
            set time [expr {$time + $settle_s}]
        }
    }
    return [list $points $edges $time]
}

# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

# The rig is the one of the plain decks, less the includes of the cells that
# the netlist supplies. signoff does the same for a deck.
proc write_setup {path header netlist points stop} {
    global root
    set cells [regexp -all -inline -line {^\.subckt\s+(\S+)} [read_text $netlist]]
    set supplied {}
    foreach {match name} $cells {
        lappend supplied [string tolower $name]
    }

    set rig_dir [file join $root benches common]
    set rig [split [read_text [file join $rig_dir rig.sp]] "\n"]

    set out [open $path w]
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".param usefsm = 0"
    puts $out ".include [file join $rig_dir fsm_cosim.sp]"
    foreach line $rig {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            set name [string tolower [file rootname [file tail $file]]]
            if {$name in $supplied} {
                continue
            }
            set line ".include [file normalize [file join $rig_dir $file]]"
        }
        puts $out $line
    }
    puts $out ".param code_static = 32 round_static = 1 cal_static = 0"
    puts $out ".param itrip = 12u"
    puts $out ".csparam tstop = [format %.4g $stop]"
    puts -nonewline $out "icol col_set 0 dc {itrip-[format %g $::start_a]} pwl("
    foreach {time level} $points {
        puts -nonewline $out "\n+ $time $level"
    }
    puts $out ")"
    close $out
}

proc run_tool {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed (see $log): $message"
    }
}

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

proc main {} {
    global root bench_dir column_r start_a bench_step model_hold_s

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; the bench runs under signoff"
        }
    }
    set run_dir $::env(SIGNOFF_DIR)
    cd $run_dir

    # block runs
    lassign [step_plan] points edges stop
    set stop [expr {$stop + 10.0e-9}]
    write_setup setup.sp $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $points $stop
    run_tool blocks.log ngspice -b [file join $bench_dir blocks.sp]
    set log [read_text blocks.log]
    if {[regexp -nocase -line {^\s*error.*$|^.*(timestep too small|aborted).*$} $log line]} {
        error "ngspice: [string trim $line]"
    }
    if {![regexp -line {^placed_trip_a = (\S+)$} $log -> placed] || ![is_number $placed]} {
        error "ngspice did not place the steps"
    }

    # trip, trim step, input resistance
    foreach code {32 16 48} {
        set table$code [measure::read_table dc_code$code.txt]
        set dc$code [measure::dc_trip [set table$code]]
    }
    set trip   [dict get $dc32 trip_col]
    set ith    [dict get $dc32 ith]
    set vin    [dict get $dc32 vin]
    set offset [expr {$trip - $ith - $vin / $column_r}]
    set lsb    [expr {([dict get $dc16 trip_col] - [dict get $dc48 trip_col]) / 32.0}]
    set rin    [measure::input_resistance $table32 [dict get $dc32 trip_ref] 0.1e-6 $column_r]
    if {abs($placed - [dict get $dc32 trip_ref]) > 2.0e-9} {
        error "steps placed about $placed A, but the trip is [dict get $dc32 trip_ref] A"
    }

    # delay against overdrive
    set steps [measure::read_table steps.txt]
    set times  [measure::column $steps time]
    set input  [measure::column $steps i(vcol)]
    set output [measure::column $steps v(cmp)]
    set level  [lindex [measure::column $steps v(half)] 0]
    set net_share [expr {1.0 / (1.0 + $rin / $column_r)}]
    foreach kind {fit_rise fit_fall} {
        set $kind {}
    }
    foreach edge_plan $edges {
        lassign $edge_plan name edge overdrive at before after
        lassign [measure::step_delay $times $input $output $level $edge $before $after] delay final
        set applied [expr {$final - $trip}]
        if {($edge eq "rise") != ($applied > 0) || abs(abs($applied) - $overdrive) > 0.1 * $overdrive + 20e-9} {
            error "$name step of [format %g $overdrive] A left [format %g $applied] A about the trip"
        }
        set net [expr {$applied * $net_share}]
        if {[string match fit_* $name]} {
            lappend $name [list $net $delay]
        } else {
            set bench_$edge $delay
        }
    }
    set residuals {}
    foreach edge {rise fall} {
        set pairs [set fit_$edge]
        lassign [measure::fit_delay [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] \
                [expr {$start_a * $net_share}]] t0_$edge tau_$edge
        foreach pair $pairs {
            lassign $pair net delay
            lappend residuals [list $edge \
                [measure::law_delay [set t0_$edge] [set tau_$edge] [expr {$start_a * $net_share}] $net] $delay]
        }
    }
    set fit_error_pct [lindex [measure::worst_error $residuals] 0]

    # parameters
    set parameters [dict create \
        OFFSET  $offset \
        LSB     $lsb \
        V_IN0   $vin \
        R_IN    $rin \
        RISE_T0 $t0_rise \
        RISE_TAU $tau_rise \
        FALL_T0 $t0_fall \
        FALL_TAU $tau_fall \
        I_TH    $ith \
        I_START $start_a \
        I_STEP  [expr {$start_a + $bench_step}] \
        HOLD_NS [expr {$model_hold_s * 1e9}]]
    set heading [list "Model bench parameters at $::env(SIGNOFF_CORNER), from transistor block runs" \
        [format "trip %.4f uA, threshold %.4f uA, v(in) %.4f V at code 32 with round high" \
                [expr {$trip * 1e6}] [expr {$ith * 1e6}] $vin] \
        [format "trips %.4f uA at code 16 and %.4f uA at code 48" \
                [expr {[dict get $dc16 trip_col] * 1e6}] [expr {[dict get $dc48 trip_col] * 1e6}]]]
    foreach edge {rise fall} {
        foreach pair [set fit_$edge] {
            lappend heading [format "%s delay %.3f ns at %.3f uA net overdrive" \
                    $edge [expr {[lindex $pair 1] * 1e9}] [expr {[lindex $pair 0] * 1e6}]]
        }
        lappend heading [format "%s delay %.3f ns for the 1 uA step" $edge [expr {[set bench_$edge] * 1e9}]]
    }
    measure::write_figures model_params.txt $parameters $heading

    # model run, with exactly what the file holds
    set used [measure::read_figures model_params.txt [dict keys $parameters]]
    set defines {}
    dict for {name value} $used {
        lappend defines -Ptekcmp_model_tb.$name=[format %.9e $value]
    }
    run_tool iverilog.log iverilog -g2012 -o model_tb.vvp {*}$defines \
        [file join $root model tekcmp_channel.sv] [file join $bench_dir tekcmp_model_tb.sv]
    run_tool vvp.log vvp -N model_tb.vvp +table=model_steps.txt +figures=model_figures.txt
    set model [measure::read_figures model_figures.txt {trip_a rise_step_s fall_step_s hold_s}]
    if {abs([dict get $model trip_a] - $trip) > 1.0e-9} {
        error "the model trips at [dict get $model trip_a] A, the transistors at $trip A"
    }
    set model_steps [measure::read_table model_steps.txt]
    set model_times [measure::column $model_steps time]
    set model_input [measure::column $model_steps i_col]
    set model_cmp   [measure::column $model_steps cmp]
    set hold [dict get $model hold_s]
    foreach edge {rise fall} {
        set at [dict get $model ${edge}_step_s]
        lassign [measure::step_delay $model_times $model_input $model_cmp 0.5 $edge \
                [expr {$at - 1e-9}] [expr {$at + $hold - 1e-9}]] model_$edge
    }

    set error_pct [lindex [measure::worst_error [list \
        [list rise $model_rise $bench_rise] \
        [list fall $model_fall $bench_fall]]] 0]

    # figures
    set figures [list \
        delay_error_pct   $error_pct \
        offset_na         [expr {$offset * 1e9}] \
        lsb_na            [expr {$lsb * 1e9}] \
        rin_kohm          [expr {$rin * 1e-3}] \
        vin_v             $vin \
        trip_ua           [expr {$trip * 1e6}] \
        model_trip_ua     [expr {[dict get $model trip_a] * 1e6}] \
        rise_t0_ns        [expr {$t0_rise * 1e9}] \
        rise_tau_ns       [expr {$tau_rise * 1e9}] \
        fall_t0_ns        [expr {$t0_fall * 1e9}] \
        fall_tau_ns       [expr {$tau_fall * 1e9}] \
        rise_delay_ns     [expr {$bench_rise * 1e9}] \
        fall_delay_ns     [expr {$bench_fall * 1e9}] \
        model_rise_ns     [expr {$model_rise * 1e9}] \
        model_fall_ns     [expr {$model_fall * 1e9}] \
        fit_error_pct     $fit_error_pct]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
