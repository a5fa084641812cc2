# The sampling plot of the datasheet: tclsh tools/sample_plot.tcl OUT_PNG RUN_DIR...

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/sample_plot.tcl OUT_PNG RUN_DIR..."
    puts stderr "  RUN_DIR  a signoff run's folder holding spec/sample/CORNER/sample_err.txt"
    exit 2
}
set out [file normalize [lindex $argv 0]]
set runs [lrange $argv 1 end]

# the blanked sample's closing in benches/sample.sp
set closing 150.125e-6
set window 300e-6
set colour {tt "#000000" ss_cold "#0072b2" ff_hot "#d55e00"}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "sample_plot: gnuplot not found (Debian package gnuplot-nox)"
    exit 1
}

# |error| against time from the closing, within the window; every line two finite numbers
proc window_data {path dest} {
    global closing window
    set in [open $path]
    set fh [open $dest w]
    set count 0
    set lineno 0
    while {[gets $in line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$lineno: expected 2 fields: $line"
        }
        lassign $fields t e
        if {![string is double -strict $t] || ![string is double -strict $e]
                || [string match -nocase *nan* $e] || [string match -nocase *inf* $e]} {
            error "$path:$lineno: not a finite number: $line"
        }
        set dt [expr {$t - $closing}]
        if {$dt > 20e-9 && $dt < $window - 20e-9} {
            puts $fh "[expr {$dt * 1e6}] [expr {abs($e)}]"
            incr count
        }
    }
    close $in
    close $fh
    if {$count < 100} {
        error "$path: only $count points inside the window"
    }
}

set work [file join [file dirname $out] .sample_plot]
file mkdir $work
set plots {}
foreach run $runs {
    foreach corner {tt ss_cold ff_hot} {
        set path [file join $run spec sample $corner sample_err.txt]
        if {![file isfile $path]} continue
        set dest [file join $work $corner.txt]
        window_data $path $dest
        lappend plots "'$dest' using 1:2 with lines lw 1.5 lc rgb \"[dict get $colour $corner]\" title '$corner'"
    }
}
if {[llength $plots] == 0} {
    puts stderr "sample_plot: no sample_err.txt under [join $runs {, }]"
    exit 1
}

set script [open [file join $work plot.gp] w]
puts $script "set terminal pngcairo size 640,400 font \"DejaVu Sans,9\" noenhanced
set output '$out.part'
set grid lc rgb \"#d8d8d8\"
set key top right box opaque
set logscale y
set yrange \[1e-3:100\]
set xrange \[0:300\]
set format y '%g'
set xlabel 'time from the closing of the sampling switch (us)'
set ylabel '|sampled VP-VN - settled output| (C, through S0)'
set arrow from 0,0.1 to 300,0.1 nohead dt 2 lc rgb \"#808080\"
set label '0.1 C' at 5,0.13 tc rgb \"#808080\"
plot [join $plots {, }]"
close $script
if {[catch {exec gnuplot [file join $work plot.gp] 2>@1} message] || [string trim $message] ne ""} {
    file delete -force $out.part
    puts stderr "sample_plot: gnuplot: [string trim $message]"
    exit 1
}
file rename -force $out.part $out
file delete -force $work
puts "wrote $out ([file size $out] bytes)"
