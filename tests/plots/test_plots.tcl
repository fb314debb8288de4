# =============================================================================
# test_plots.tcl    Tests of the datasheet curve measurements
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root plots measure.tcl]

set scratch [file join [pwd] build tests plots]
file mkdir $scratch

set passed 0
set failed 0

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "ok    $name"
    } else {
        incr ::failed
        puts "FAIL  $name: $detail"
    }
}

proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
        return
    }
    report $name [expr {abs($value - $expected) <= $tolerance}] "$value, expected $expected"
}

proc same {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
        return
    }
    report $name [expr {$value eq $expected}] "'$value', expected '$expected'"
}

proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        report $name 0 "no error, got '$message'"
        return
    }
    report $name [string match $pattern $message] "error '$message' does not match '$pattern'"
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc table {names rows} {
    set text " [join $names "  "]\n"
    foreach row $rows {
        append text " [join [lmap value $row {format %.10e $value}] "  "]\n"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Reading wrdata tables
# -----------------------------------------------------------------------------

set two_blocks [write_file two_blocks.dat \
    "[table {v-sweep code i(vcol)} {{1 0 1e-6} {2 0 2e-6}}][table {v-sweep code i(vcol)} {{1 1 3e-6} {2 1 4e-6} {3 1 5e-6}}]"]
same  "table: appended runs give one block each" \
    {llength [measure::read_table $two_blocks]} 2
same  "table: rows of the second block" \
    {measure::column [lindex [measure::read_table $two_blocks] 1] code} {1.0000000000e+00 1.0000000000e+00 1.0000000000e+00}
near  "table: value read back" \
    {lindex [measure::column [lindex [measure::read_table $two_blocks] 1] i(vcol)] 2} 5e-6 1e-15
fails "table: missing file" \
    {measure::read_table [file join $scratch absent.dat]} "cannot read *"
fails "table: empty file" \
    {measure::read_table [write_file empty.dat ""]} "*holds no table"
fails "table: header with no rows" \
    {measure::read_table [write_file header.dat " time  v(cmp)\n"]} "*a table with no rows"
fails "table: garbled value" \
    {measure::read_table [write_file garbled.dat " time  v(cmp)\n 1.0e-9  0.6\n 2.0e-9  0.6x\n"]} "*'0.6x' is not a number"
fails "table: short line" \
    {measure::read_table [write_file short.dat " time  v(cmp)\n 1.0e-9  0.6\n 2.0e-9\n"]} "*1 values under 2 names"
fails "table: unknown column" \
    {measure::column [lindex [measure::read_table $two_blocks] 0] v(b)} "no column 'v(b)'*"

# -----------------------------------------------------------------------------
# Crossings, interpolation and slope
# -----------------------------------------------------------------------------

set xs {0 1 2 3 4}
set ys {0 2 4 2 0}
near  "crossing: rising, interpolated" {waveform::crossing $xs $ys 1 rise} 0.5 1e-12
near  "crossing: falling, not the rising one" {waveform::crossing $xs $ys 1 fall} 3.5 1e-12
near  "crossing: after a start point" {waveform::crossing $xs $ys 3 fall 2} 2.5 1e-12
fails "crossing: none in the window" {waveform::crossing $xs $ys 1 rise 1 3} "no rising crossing*"
fails "crossing: level never reached" {waveform::crossing $xs $ys 5 rise} "no rising crossing*"
near  "value_at: between samples" {waveform::value_at $xs $ys 2.25} 3.5 1e-12
fails "value_at: outside the data" {waveform::value_at $xs $ys 4.5} "*lies outside*"

# A 2 kohm line, and a parabola whose central difference is exact
near  "slope: resistance of a line" {lindex [measure::slope {0 1e-6 2e-6 3e-6} {0.3 0.302 0.304 0.306}] 1} 2000 1e-6
near  "slope: first point one-sided" {lindex [measure::slope {0 1e-6 2e-6 3e-6} {0.3 0.302 0.304 0.306}] 0} 2000 1e-6
near  "slope: parabola at x = 1" {lindex [measure::slope {0 0.5 1 1.5 2} {0 0.25 1 2.25 4}] 2} 2.0 1e-12
fails "slope: x not rising" {measure::slope {0 1 1 2} {0 1 2 3}} "x does not rise*"
fails "slope: too few points" {measure::slope {0 1} {0 1}} "slope needs*"

# A falling line of 125 per step with one value 3 high: the end-point line
# is the falling one, so only that value deviates
set line {1000 875 750 625 500}
near  "deviation: line itself" {lindex [measure::endpoint_deviation $line] 1} 0 1e-9
near  "deviation: raised value" {lindex [measure::endpoint_deviation {1000 875 753 625 500}] 2} 3 1e-9
near  "deviation: integer end points" {lindex [measure::endpoint_deviation {0 1 1 4}] 1} -0.333333333333 1e-9
fails "deviation: too few values" {measure::endpoint_deviation {1 2}} "end-point deviation needs*"

# -----------------------------------------------------------------------------
# Trip of a DC sweep
# -----------------------------------------------------------------------------

# cmp rises through 0.6 V at 10.2 uA with a 40 nA wide transition, as the
# channel's does at tt. The threshold column reads 9.95 uA throughout.
set rows {}
for {set i 0} {$i <= 1000} {incr i} {
    set current [expr {9e-6 + $i * 2e-9}]
    set cmp [expr {1.2 / (1.0 + exp(-($current - 10.2e-6) / 8e-9))}]
    lappend rows [list $current $current 9.95e-6 $cmp 1.2]
}
set sweep [dict create names {v-sweep i(vcol) i(vith) v(cmp) v(vdd)} rows $rows]
near  "trip: cmp at vdd/2" {measure::trip $sweep} 10.2e-6 1e-9
near  "trip: threshold read there" {measure::at_trip $sweep i(vith)} 9.95e-6 1e-12

set low_rows [lmap row $rows {lreplace $row 3 3 0.1}]
fails "trip: cmp never decides" \
    {measure::trip [dict create names {v-sweep i(vcol) i(vith) v(cmp) v(vdd)} rows $low_rows]} "no rising crossing*"

# -----------------------------------------------------------------------------
# Code on the trim lines
# -----------------------------------------------------------------------------

# 37 is 100101, and 26 is 011010, so a reversed bit order reads 41 and 22
set names {v-sweep v(vdd) v(fsm_code5) v(fsm_code4) v(fsm_code3) v(fsm_code2) v(fsm_code1) v(fsm_code0)}
same  "code: 37 from the lines" \
    {measure::code [dict create names $names rows {{9e-6 1.2 1.2 0 0 1.2 0 1.2}}]} 37
same  "code: 26 from the lines" \
    {measure::code [dict create names $names rows {{9e-6 1.08 0.01 1.08 1.07 0 1.08 0}}]} 26
fails "code: a line missing" \
    {measure::code [dict create names [lrange $names 0 end-1] rows {{9e-6 1.2 1.2 0 0 1.2 0}}]} \
    "no column 'v(fsm_code0)'*"

# -----------------------------------------------------------------------------
# Step delays
# -----------------------------------------------------------------------------

# Trip at 10 uA, segments of 200 ns, overdrives of 0.5 and 2 uA, each step
# starting 1.2 uA on the other side. cmp crosses vdd/2 7 ns after a rising
# input edge's half-way point and 3 ns after a falling one's, so a swapped
# edge or a factor 2 shows.
set segment 200e-9
set levels {-1.2 0.5 1.2 -0.5 -1.2 2.0 1.2 -2.0}
proc input_at {t} {
    set k [expr {int(floor($t / $::segment))}]
    set k [expr {min($k, [llength $::levels] - 1)}]
    set level [lindex $::levels $k]
    set previous [lindex $::levels [expr {max($k - 1, 0)}]]
    set ramp [expr {min(($t - $k * $::segment) / 0.5e-9, 1.0)}]
    return [expr {10e-6 + 1e-6 * ($previous + ($level - $previous) * $ramp)}]
}
proc output_at {t} {
    # cmp follows the input's side of the trip after the edge's own delay
    set k [expr {int(floor($t / $::segment))}]
    set k [expr {min($k, [llength $::levels] - 1)}]
    set level [lindex $::levels $k]
    set previous [lindex $::levels [expr {max($k - 1, 0)}]]
    set delay [expr {$level > $previous ? 7e-9 : 3e-9}]
    set t_half [expr {$k * $::segment + 0.25e-9}]
    set high_before [expr {$previous > 0}]
    set high_after  [expr {$level > 0}]
    if {$high_before == $high_after || $k == 0} {
        return [expr {$high_after ? 1.2 : 0.0}]
    }
    set fraction [expr {min(max(($t - ($t_half + $delay - 0.1e-9)) / 0.2e-9, 0.0), 1.0)}]
    if {$high_after} {
        return [expr {1.2 * $fraction}]
    }
    return [expr {1.2 * (1.0 - $fraction)}]
}
set rows {}
for {set i 0} {$i <= 16000} {incr i} {
    set t [expr {$i * 0.1e-9}]
    lappend rows [list $t [input_at $t] [output_at $t] 1.2]
}
set steps [dict create names {time i(vcol) v(cmp) v(vdd)} rows $rows]

if {[catch {measure::delays $steps 10e-6 $segment} edges]} {
    report "delays: synthetic steps measured" 0 $edges
    set edges {}
} else {
    report "delays: four decisions found" [expr {[llength $edges] == 4}] "[llength $edges] edges"
}
set expected {
    {rise 0.5e-6 7e-9} {fall 0.5e-6 3e-9} {rise 2e-6 7e-9} {fall 2e-6 3e-9}
}
foreach edge $edges want $expected {
    lassign $want kind overdrive delay
    set label "$kind at [format %.1f [expr {$overdrive * 1e6}]] uA"
    same  "delays: edge kind, $label" {dict get $edge edge} $kind
    near  "delays: overdrive, $label" {dict get $edge overdrive} $overdrive 1e-12
    near  "delays: start 1.2 uA back, $label" {dict get $edge start} 1.2e-6 1e-12
    near  "delays: delay, $label" {dict get $edge delay} $delay 0.05e-9
}

set flat_rows [lmap row $rows {lreplace $row 2 2 0.0}]
fails "delays: no decision at all" \
    {measure::delays [dict create names {time i(vcol) v(cmp) v(vdd)} rows $flat_rows] 10e-6 $segment} \
    "no decision*"
fails "delays: missing output column" \
    {measure::delays [dict create names {time i(vcol) v(out) v(vdd)} rows $rows] 10e-6 $segment} \
    "no column 'v(cmp)'*"

# -----------------------------------------------------------------------------
# Sign-off samples and the worst of them
# -----------------------------------------------------------------------------

set header "row,where,value,unit,netlist\n"
set values [write_file values.csv "${header}residual_offset,tt sample 1,111.31,nA,schematic
residual_offset,tt sample 2,152.32,nA,schematic
residual_offset_stretch,tt sample 1,111.31,nA,schematic
residual_offset,ss_cold sample 1,17.15,nA,schematic
delay,tt,7.19,ns,schematic
trim_coverage,\"tt, 3sigma of 20 samples\",-2091.8,nA,schematic
residual_offset,ss_cold sample 2,9.5,nA,schematic
"]
same  "samples: corners in order of appearance" {dict keys [measure::samples $values residual_offset]} {tt ss_cold}
same  "samples: pairs of one corner" {dict get [measure::samples $values residual_offset] tt} {{1 111.31} {2 152.32}}
same  "samples: other rows left out" {llength [dict get [measure::samples $values residual_offset] ss_cold]} 2
same  "csv: quoted comma" {measure::csv_fields {a,"b, c",d}} {a {b, c} d}
same  "csv: doubled quote" {measure::csv_fields {a,"say ""x""",}} {a {say "x"} {}}
fails "csv: unclosed quote" {measure::csv_fields {a,"b,c}} "unclosed quote*"
fails "samples: missing table" {measure::samples [file join $scratch absent.csv] residual_offset} "cannot read *"
fails "samples: no such row" {measure::samples $values residual_abs} "*holds no samples of row residual_abs"
fails "samples: not a values table" \
    {measure::samples [write_file other.csv "a,b\n1,2\n"] residual_offset} "*not a signoff values table"
fails "samples: garbled value" \
    {measure::samples [write_file bad.csv "${header}residual_offset,tt sample 1,1x1,nA,schematic\n"] residual_offset} \
    "*'1x1' is not a number"
fails "samples: where without a sample" \
    {measure::samples [write_file nosample.csv "${header}residual_offset,tt,12,nA,schematic\n"] residual_offset} \
    "*is no corner and sample"

same  "worst: larger magnitude last" {measure::worst {{1 12.0} {2 -150.5} {3 80}}} {2 -150.5}
same  "worst: larger magnitude first" {measure::worst {{1 -150.5} {2 12.0} {3 80}}} {1 -150.5}
fails "worst: nothing to pick" {measure::worst {}} "no values*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
