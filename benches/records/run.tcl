# =============================================================================
# run.tcl    Residual and trim records on the model, each corner
# =============================================================================

# usage: tclsh benches/records/run.tcl SIGNOFF_RUN OUT
# SIGNOFF_RUN is the folder of a whole `signoff run signoff/tekcmp.toml`,
# whose model bench gives each corner's parameters and whose calibrate
# samples give the untrimmed offset's mean and sigma.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches model measure.tcl]
source [file join $root benches records statistics.tcl]
source [file join $root benches common figures.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: run.tcl SIGNOFF_RUN OUT"
    exit 2
}
set spec [file join $run spec]

set corners {tt ss_cold ff_hot}
set draws   1000
set seeds   {tt 1 ss_cold 2 ff_hot 3}
set model_names {LSB V_IN0 R_IN RISE_T0 RISE_TAU FALL_T0 FALL_TAU}

# -----------------------------------------------------------------------------
# Inputs from the sign-off run
# -----------------------------------------------------------------------------

proc untrimmed_samples {spec corner} {
    set values {}
    foreach folder [lsort [glob -nocomplain -type d [file join $spec calibrate ${corner}*]]] {
        set tail [file tail $folder]
        if {![regexp "^${corner}_sample_\\d+\$" $tail]} continue
        if {[catch {figure [read_text [file join $folder run.log]] untrimmed_na} value]} {
            error "$folder: $value"
        }
        lappend values $value
    }
    return $values
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

proc run_model {out name defines} {
    global root
    set image [file join $out $name.vvp]
    exec iverilog -g2012 -o $image {*}$defines \
        [file join $root benches records tekcmp_records_tb.sv] \
        [file join $root model tekcmp_channel.sv] \
        [file join $root rtl tekcmp_cal_fsm.sv] 2>@1
    set text [exec vvp -N $image]
    set channel [open [file join $out $name.log] w]
    puts $channel $text
    close $channel
    return $text
}

file mkdir $out
set summary {}
foreach corner $corners {
    set folder [file join $out $corner]
    file mkdir $folder

    set figures [measure::read_figures [file join $spec model $corner model_params.txt] $model_names]
    set parameters [dict filter $figures script {name value} {expr {$name in $model_names}}]
    set samples [untrimmed_samples $spec $corner]
    lassign [statistics::mean_sigma $samples] mean sigma

    set defines {}
    dict for {name value} $parameters {
        lappend defines -Ptekcmp_records_tb.$name=[format %.9e $value]
    }
    lappend defines -Ptekcmp_records_tb.MEAN=[format %.9e [expr {$mean * 1e-9}]]
    lappend defines -Ptekcmp_records_tb.SIGMA=[format %.9e [expr {$sigma * 1e-9}]]
    lappend defines -Ptekcmp_records_tb.DRAWS=$draws
    lappend defines -Ptekcmp_records_tb.SEED=[dict get $seeds $corner]

    set text [run_model $folder residual [concat $defines -Ptekcmp_records_tb.MODE=0]]
    set residual [dict create]
    dict set residual residual_worst_na [figure $text residual_worst_na]
    foreach name {residual_over_limit codes_at_end draws} {
        dict set residual $name [count_figure $text $name]
    }
    set transfer_text [run_model $folder transfer [concat $defines -Ptekcmp_records_tb.MODE=1]]
    set transfer [dict create]
    foreach name {lsb_na zero_code_na} {
        dict set transfer $name [figure $transfer_text $name]
    }
    if {[dict get $residual draws] != $draws} {
        error "$corner: [dict get $residual draws] draws, not $draws"
    }
    set trims {}
    foreach {match code trim} [regexp -all -inline -line {^code (\d+) trim_na (\S+)$} $transfer_text] {
        lappend trims $trim
    }
    if {[llength $trims] != 64} {
        error "$corner: [llength $trims] codes in the transfer, not 64"
    }
    lassign [statistics::linearity $trims] dnl inl

    dict set summary $corner [dict merge $residual $transfer [dict create \
        samples [llength $samples] mean_na $mean sigma_na $sigma dnl_lsb $dnl inl_lsb $inl \
        model_lsb_na [expr {[dict get $parameters LSB] * 1e9}]]]
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

set layout {
    samples             %d
    mean_na             %.0f
    sigma_na            %.0f
    draws               %d
    residual_worst_na   %.1f
    residual_over_limit %d
    codes_at_end        %d
    model_lsb_na        %.2f
    lsb_na              %.2f
    zero_code_na        %.1f
    dnl_lsb             %.3f
    inl_lsb             %.3f
}
set report [list "records on the model, parameters and offset spread from $run"]
set missed 0
foreach corner $corners {
    set figures [dict get $summary $corner]
    lappend report "$corner:"
    foreach {name style} $layout {
        lappend report [format "  %-20s $style" $name [dict get $figures $name]]
    }
    incr missed [dict get $figures residual_over_limit]
}
lappend report "draws over 200 nA, all corners: $missed"

set channel [open [file join $out summary.txt] w]
puts $channel [join $report "\n"]
close $channel
puts [join $report "\n"]
exit [expr {$missed > 0}]
