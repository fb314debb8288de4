# =============================================================================
# plots.tcl    Datasheet curves from the plot runs
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set corners {tt ss_cold ff_hot ss_hot}
array set colour {tt "#000000" ss_cold "#1f5fbf" ff_hot "#c0392b" ss_hot "#d68910"}
set work [file join build plots gnuplot]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc run_file {runs bench corner name} {
    return [file join $runs spec $bench $corner $name]
}

# The core is extracted where its subcircuit holds the extractor's devices.
proc core_view {runs bench corner} {
    set path [run_file $runs $bench $corner cells.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt tekcmp_core " "\n$text"]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "$path holds no tekcmp_core"
    }
    set core [string range $text $start $end]
    return [expr {[string match *pre_layout=0* $core] ? "extracted core" : "schematic core"}]
}

# One gnuplot data set per block, separated by two blank lines (index)
proc write_data {name blocks} {
    file mkdir $::work
    set path [file join $::work $name.dat]
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join [lmap value $row {format %.6g $value}] " "]
        }
        puts $channel "\n"
    }
    close $channel
    return $path
}

proc render {png name script} {
    file mkdir $::work [file dirname $png]
    set path [file join $::work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo noenhanced size 640,440 font \"DejaVu Sans,9\""
    puts $channel "set output \"$png.tmp\""
    puts $channel "set grid lc rgb \"#d0d0d0\""
    puts $channel $script
    close $channel
    file delete $png.tmp
    exec gnuplot $path
    if {![file exists $png.tmp] || [file size $png.tmp] == 0} {
        error "gnuplot wrote no $png"
    }
    file rename -force $png.tmp $png
}

proc figure {text} {
    puts "  $text"
}

proc line_style {corner} {
    return "lc rgb \"$::colour($corner)\""
}

# -----------------------------------------------------------------------------
# Delay against overdrive
# -----------------------------------------------------------------------------

# make plots:
#   signoff sim plots/plots.toml plot_delay plot_trip --corner tt,ss_cold,ff_hot,ss_hot -j 2 --out build/plots/corners
#   tclsh plots/plots.tcl delay build/plots/corners doc/plots/tekcmp_delay.png
proc curve_delay {runs png} {
    set views {}
    set blocks {}
    set plot {}
    set index 0
    foreach corner $::corners {
        lappend views [core_view $runs plot_delay $corner]
        set sweep [lindex [measure::read_table [run_file $runs plot_delay $corner trip.dat]] 0]
        set trip [measure::trip $sweep]
        set steps [lindex [measure::read_table [run_file $runs plot_delay $corner steps.dat]] 0]
        set edges [measure::delays $steps $trip 200e-9]
        foreach kind {rise fall} dash {1 2} point {7 5} {
            set rows {}
            foreach edge $edges {
                if {[dict get $edge edge] ne $kind} {
                    continue
                }
                set overdrive [expr {[dict get $edge overdrive] * 1e6}]
                set delay [expr {[dict get $edge delay] * 1e9}]
                lappend rows [list $overdrive $delay]
                figure [format "%-8s %s  %.3f uA past the trip, from %.3f uA: %.2f ns" \
                    $corner $kind $overdrive [expr {[dict get $edge start] * 1e6}] $delay]
            }
            lappend blocks $rows
            lappend plot "DATA index $index with linespoints [line_style $corner] dt $dash pt $point ps 0.8 title \"$corner, $kind\""
            incr index
        }
    }
    set view [join [lsort -unique $views] ", "]
    set data [write_data delay $blocks]
    render $png delay [string map [list DATA "\"$data\""] "
set title \"Decision delay against overdrive, tt, ss_cold, ff_hot, ss_hot ($view)\"
set xlabel \"Overdrive past the trip (uA), step from 1.2 uA on the other side\"
set ylabel \"Delay to cmp at vdd/2 (ns)\"
set logscale x
set xrange \[0.15:6\]
set xtics (0.2, 0.3, 0.5, 0.8, 1.5, 3, 5)
set yrange \[0:*\]
set key top right
plot [join $plot ", \\\n     "]
"]
}

# -----------------------------------------------------------------------------
# Trip transfer
# -----------------------------------------------------------------------------

# make plots:
#   signoff sim plots/plots.toml plot_delay plot_trip --corner tt,ss_cold,ff_hot,ss_hot -j 2 --out build/plots/corners
#   tclsh plots/plots.tcl trip build/plots/corners doc/plots/tekcmp_trip.png
proc curve_trip {runs png} {
    set views {}
    set blocks {}
    set plot {}
    set index 0
    foreach corner $::corners {
        lappend views [core_view $runs plot_trip $corner]
        set sweep [lindex [measure::read_table [run_file $runs plot_trip $corner trip.dat]] 0]
        set trip [measure::trip $sweep]
        set threshold [measure::at_trip $sweep i(vith)]
        figure [format "%-8s trip %.4f uA, threshold %.4f uA, offset %.1f nA, b at the trip %.4f V" \
            $corner [expr {$trip * 1e6}] [expr {$threshold * 1e6}] \
            [expr {($trip - $threshold) * 1e9}] [measure::at_trip $sweep v(xdut.b)]]
        set rows {}
        foreach current [measure::column $sweep i(vcol)] cmp [measure::column $sweep v(cmp)] \
                b [measure::column $sweep v(xdut.b)] {
            lappend rows [list [expr {$current * 1e6}] $cmp $b]
        }
        lappend blocks $rows
        lappend plot "DATA index $index using 1:2 with lines [line_style $corner] lw 1.5 title \"v(cmp), $corner\""
        lappend plot "DATA index $index using 1:3 axes x1y2 with lines [line_style $corner] dt 2 title \"v(b), $corner\""
        incr index
    }
    set view [join [lsort -unique $views] ", "]
    set data [write_data trip $blocks]
    render $png trip [string map [list DATA "\"$data\""] "
set title \"Trip transfer at code 32, half-LSB sink on, tt, ss_cold, ff_hot, ss_hot ($view)\"
set xlabel \"Column source current (uA), 200 kohm shunt in place\"
set ylabel \"v(cmp) (V)\"
set y2label \"v(b) (V), dashed\"
set y2tics
set ytics nomirror
set xrange \[9:11\]
set yrange \[-0.05:1.45\]
set bmargin 6
set key at screen 0.5,0.02 bottom center horizontal maxrows 2
plot [join $plot ", \\\n     "]
"]
}

# -----------------------------------------------------------------------------
# Residual offset over mismatch
# -----------------------------------------------------------------------------

# make plots, after make signoff:
#   tclsh plots/plots.tcl residual build/signoff/tekcmp/spec/values.csv doc/plots/tekcmp_residual.png
proc curve_residual {values png} {
    set samples [measure::samples $values residual_offset]
    set date [clock format [file mtime $values] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set blocks {}
    set plot {}
    set index 0
    set count 0
    foreach corner $::corners {
        if {![dict exists $samples $corner]} {
            error "$values holds no residual_offset samples at $corner"
        }
        set pairs [lsort -integer -index 0 [dict get $samples $corner]]
        lassign [measure::worst $pairs] sample value
        figure [format "%-8s %d samples, worst %.1f nA (sample %d)" $corner [llength $pairs] $value $sample]
        set count [expr {max($count, [llength $pairs])}]
        lappend blocks $pairs
        set shift [expr {0.15 * ($index - 1.5)}]
        lappend plot "DATA index $index using (\$1 + $shift):2 with points [line_style $corner] pt 7 ps 0.9 title \"$corner\""
        incr index
    }
    set data [write_data residual $blocks]
    render $png residual [string map [list DATA "\"$data\""] "
set title \"Residual offset after calibration, $count samples per corner (sign-off run of $date)\"
set xlabel \"Mismatch sample (fixed seed)\"
set ylabel \"|trip - threshold| at the column source (nA)\"
set xrange \[0:[expr {$count + 1}]\]
set yrange \[0:250\]
set key top left
plot 200 with lines lc rgb \"#808080\" dt 3 title \"limit 200 nA\", \\
     [join $plot ", \\\n     "]
"]
}

# -----------------------------------------------------------------------------
# Trim transfer
# -----------------------------------------------------------------------------

# make plots:
#   signoff sim plots/plots.toml plot_trim plot_temp plot_rin --corner tt -j 2 --out build/plots/typical
#   tclsh plots/plots.tcl trim build/plots/typical doc/plots/tekcmp_trim.png
proc curve_trim {runs png} {
    set view [core_view $runs plot_trim tt]
    set rows {}
    foreach block [measure::read_table [run_file $runs plot_trim tt trim.dat]] {
        set code [expr {int(round([lindex [measure::column $block trim_code] 0]))}]
        set applied [measure::code $block]
        if {$applied != $code} {
            error "the sweep for code $code ran at code $applied"
        }
        lappend rows [list $code [expr {[measure::trip $block] * 1e6}] \
            [expr {[measure::at_trip $block i(vith)] * 1e6}]]
    }
    set rows [lsort -integer -index 0 $rows]
    if {[llength $rows] != 64 || [lindex $rows 0 0] != 0 || [lindex $rows end 0] != 63} {
        error "trim data holds [llength $rows] codes, not 0 to 63"
    }
    set middle [lindex $rows 32 1]
    set step [expr {([lindex $rows 0 1] - [lindex $rows 63 1]) / 63.0 * 1e3}]
    set largest 0
    set smallest Inf
    for {set code 1} {$code < 64} {incr code} {
        set size [expr {([lindex $rows [expr {$code - 1}] 1] - [lindex $rows $code 1]) * 1e3}]
        set largest [expr {max($largest, $size)}]
        set smallest [expr {min($smallest, $size)}]
    }
    set deviations [measure::endpoint_deviation [lmap row $rows {expr {[lindex $row 1] * 1e3}}]]
    set rows [lmap row $rows deviation $deviations {list {*}$row $deviation}]
    lassign [measure::worst [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]] worst_code worst_deviation
    figure [format "trip %.3f uA at code 0, %.3f uA at code 32, %.3f uA at code 63" \
        [lindex $rows 0 1] $middle [lindex $rows 63 1]]
    figure [format "mean step %.1f nA, single steps %.1f to %.1f nA" $step $smallest $largest]
    figure [format "largest deviation from the end-point line %.2f nA at code %d" $worst_deviation $worst_code]
    set data [write_data trim [list $rows]]
    render $png trim [string map [list DATA "\"$data\""] "
set title \"Trip against trim code, tt, 1.2 V, 27 C, cal and round low ($view)\"
set xlabel \"Trim code\"
set ylabel \"Trip at the column source (uA)\"
set y2label \"Deviation from the end-point line (nA), dashed\"
set y2tics
set ytics nomirror
set y2range \[-10:10\]
set xrange \[-1:64\]
set xtics 8
set key top right
plot DATA using 1:2 with linespoints lc rgb \"#000000\" pt 7 ps 0.5 title \"trip\", \\
     DATA using 1:4 axes x1y2 with lines lc rgb \"#1f5fbf\" dt 2 title \"deviation\"
"]
}

# -----------------------------------------------------------------------------
# Offset against temperature
# -----------------------------------------------------------------------------

# make plots:
#   signoff sim plots/plots.toml plot_trim plot_temp plot_rin --corner tt -j 2 --out build/plots/typical
#   tclsh plots/plots.tcl temp build/plots/typical doc/plots/tekcmp_temp.png
proc curve_temp {runs png} {
    set view [core_view $runs plot_temp tt]
    set rows {}
    foreach block [measure::read_table [run_file $runs plot_temp tt temp.dat]] {
        set celsius [lindex [measure::column $block temperature] 0]
        set trip [measure::trip $block]
        set offset [expr {($trip - [measure::at_trip $block i(vith)]) * 1e9}]
        set shunt [expr {[measure::at_trip $block v(in)] / 200e3 * 1e9}]
        lappend rows [list $celsius $offset $shunt]
    }
    set rows [lsort -real -index 0 $rows]
    set expected {0 10 20 27 30 40 50 60 70 80 90 100}
    set found [lmap row $rows {expr {round([lindex $row 0])}}]
    if {$found ne $expected} {
        error "temperature data holds runs at $found C, not $expected"
    }
    set reference [lsearch -exact $found 27]
    set shunt_27 [lindex $rows $reference 2]
    set rows [lmap row $rows {
        lassign $row celsius offset shunt
        list $celsius $offset [expr {$shunt - $shunt_27}]
    }]
    foreach row $rows {
        set celsius [lindex $row 0]
        if {$celsius == 0 || $celsius == 27 || $celsius == 100} {
            figure [format "%5.1f C  offset %.1f nA, shunt current %+.1f nA from 27 C" {*}$row]
        }
    }
    set data [write_data temp [list $rows]]
    render $png temp [string map [list DATA "\"$data\""] "
set title \"Offset at code 32 against temperature, tt, 1.2 V, nominal sample ($view)\"
set xlabel \"Temperature (C)\"
set ylabel \"Current (nA)\"
set xrange \[-5:105\]
set key top left
plot DATA using 1:2 with linespoints lc rgb \"#000000\" pt 7 ps 0.7 title \"offset, trip - threshold, shunt counted\", \\
     DATA using 1:3 with linespoints lc rgb \"#1f5fbf\" dt 2 pt 5 ps 0.6 title \"shunt current change from 27 C\"
"]
}

# -----------------------------------------------------------------------------
# Input resistance
# -----------------------------------------------------------------------------

# make plots:
#   signoff sim plots/plots.toml plot_trim plot_temp plot_rin --corner tt -j 2 --out build/plots/typical
#   tclsh plots/plots.tcl rin build/plots/typical doc/plots/tekcmp_rin.png
proc curve_rin {runs png} {
    set view [core_view $runs plot_rin tt]
    set sweep [lindex [measure::read_table [run_file $runs plot_rin tt rin.dat]] 0]
    set currents [measure::column $sweep i(vcol)]
    set voltages [measure::column $sweep v(in)]
    set resistances [measure::slope $currents $voltages]
    set rows {}
    foreach current $currents voltage $voltages resistance $resistances {
        lappend rows [list [expr {$current * 1e6}] [expr {$resistance / 1e3}] $voltage]
    }
    set largest [measure::worst [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]]
    foreach at {0.0 10.0 20.0} {
        set microamps [lmap row $rows {lindex $row 0}]
        set kohms [lmap row $rows {lindex $row 1}]
        set first [lindex $microamps 0]
        set point [expr {max($at, $first)}]
        figure [format "rin %.3f kohm at %.2f uA" [waveform::value_at $microamps $kohms $point] $point]
    }
    figure [format "rin at most %.3f kohm (at %.2f uA)" [lindex $largest 1] [lindex $largest 0]]
    set data [write_data rin [list $rows]]
    render $png rin [string map [list DATA "\"$data\""] "
set title \"DC input resistance, tt, code 32, half-LSB sink on, shunt left out ($view)\"
set xlabel \"Current into in from the column source (uA)\"
set ylabel \"dv(in)/di (kohm)\"
set y2label \"v(in) (V), dashed\"
set y2tics
set ytics nomirror
set xrange \[0:20\]
set yrange \[0:*\]
set key top right
plot DATA using 1:2 with lines lc rgb \"#000000\" lw 1.5 title \"input resistance\", \\
     DATA using 1:3 axes x1y2 with lines lc rgb \"#1f5fbf\" dt 2 title \"v(in)\"
"]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

set curves {delay trip residual trim temp rin}
if {[llength $argv] != 3 || [lindex $argv 0] ni $curves} {
    puts stderr "usage: tclsh plots/plots.tcl [join $curves |] SOURCE PNG"
    exit 2
}
lassign $argv curve source png
puts "$curve: $source"
if {[catch {curve_$curve $source $png} message]} {
    puts stderr "$curve: $message"
    exit 1
}
puts "$curve: wrote $png"
