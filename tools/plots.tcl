# The datasheet's plots from a signoff run of abotemp: tclsh tools/plots.tcl RUN_DIR OUT_DIR [MODEL_STUDY_FILE]

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh tools/plots.tcl RUN_DIR OUT_DIR \[MODEL_STUDY_FILE\]"
    puts stderr "  RUN_DIR  a run's build/signoff/abotemp folder"
    exit 2
}
lassign $argv run_dir out_dir study
set run_dir [file normalize $run_dir]
set out_dir [file normalize $out_dir]

# gnuplot's scripts and data go to PLOTS_WORK (default build/plots)
if {[info exists env(PLOTS_WORK)]} {
    set work [file normalize $env(PLOTS_WORK)]
} else {
    set work [file join $root build plots]
}
file mkdir $work $out_dir

set S0 233.35e-6
set corners {tt ss_cold ff_hot}
set colour {tt "#000000" ss_cold "#0072b2" ff_hot "#d55e00"}
set point {tt 7 ss_cold 9 ff_hot 5}
set style {
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#d8d8d8"
set key top left box opaque
}
set errors {}

proc need_file {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
}

# numeric table: blank and # lines skipped, every other line exactly ncols finite numbers
proc read_table {path ncols} {
    need_file $path "data file"
    set fh [open $path]
    set rows {}
    set lineno 0
    while {[gets $fh line] >= 0} {
        incr lineno
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != $ncols} {
            close $fh
            error "$path:$lineno: expected $ncols fields, got [llength $fields]: $text"
        }
        foreach f $fields {
            if {![string is double -strict $f] || [string match -nocase *nan* $f]
                    || [string match -nocase *inf* $f]} {
                close $fh
                error "$path:$lineno: not a finite number: $text"
            }
        }
        lappend rows $fields
    }
    close $fh
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# `name = value` figures printed by a bench or by nonlin.py
proc figure {text name source} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in $source"
    }
    return $value
}

proc read_text {path} {
    need_file $path "file"
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# writes the script, runs gnuplot into a temporary file and moves it into place; any message
# from gnuplot (an empty range, a skipped data file) counts as a failure
proc gnuplot {name script} {
    global work out_dir
    set png [file join $out_dir $name.png]
    set script "set output '$png.part'\n$script"
    set path [file join $work $name.gp]
    set fh [open $path w]
    puts $fh $script
    close $fh
    set status [catch {exec gnuplot $path 2>@1} message]
    if {$status || [string trim $message] ne ""} {
        file delete -force $png.part
        error "gnuplot on $path: [string trim $message]"
    }
    file rename -force $png.part $png
    puts "wrote $png ([file size $png] bytes)"
}

proc try_plot {name body} {
    global errors
    if {[catch {uplevel 1 $body} message]} {
        lappend errors "$name.png: $message"
    }
}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: error: gnuplot not found (Debian package gnuplot-nox)"
    exit 1
}

# dc_temp at each corner through tools/nonlin.py: averages, residuals and reading errors
proc transfer {} {
    global run_dir work corners root
    set result {}
    foreach c $corners {
        set dir [file join $run_dir spec dc_temp $c]
        set sweep [file join $dir dc_temp.txt]
        need_file $sweep "dc_temp sweep"
        # the typical line that the run read each corner through
        set cmd [read_text [file join $dir post.log.cmd]]
        if {![regexp -- {--typical\s+([^\s']+)\s+([^\s']+)} $cmd -> a b]
                || ![string is double -strict $a] || ![string is double -strict $b]} {
            error "no --typical line in [file join $dir post.log.cmd]"
        }
        set residuals [file join $work residuals_$c.txt]
        file delete -force $residuals
        if {[catch {exec python3 [file join $root tools nonlin.py] $sweep --typical $a $b \
                        --residuals $residuals 2>@1} out]} {
            error "nonlin.py on $sweep: $out"
        }
        set rows [read_table $residuals 5]
        dict set result $c [dict create file $residuals rows $rows typical [list $a $b] \
            nl_c [figure $out nl_c nonlin.py] slope [figure $out slope_uv_per_c nonlin.py] \
            read_err [figure $out read_err_c nonlin.py]]
    }
    return $result
}

# a: averaged VP-VN, and its reading through the typical line
try_plot vp_vn_temp {
    set tr [transfer]
    lassign [dict get $tr tt typical] a b
    set top {}
    set bottom {}
    foreach c $corners {
        set f [dict get $tr $c file]
        set s [format "%s  %.2f uV/C" $c [dict get $tr $c slope]]
        set e [format "%s  %.2f C" $c [dict get $tr $c read_err]]
        set ls "lc rgb '[dict get $colour $c]' pt [dict get $point $c] ps 0.8"
        lappend top "'$f' using 1:2 with linespoints $ls title '$s'"
        lappend bottom "'$f' using 1:5 with linespoints $ls title '$e'"
    }
    gnuplot vp_vn_temp "$style
set multiplot
set lmargin 10
set rmargin 3
set size 1,0.58
set origin 0,0.42
set title 'Averaged VP-VN of the 32 sub-states (dc_temp, extracted core)'
set ylabel 'VP-VN (mV)'
set format x ''
set xrange \[-45:130\]
set bmargin 0.5
set key title 'fitted slope'
plot [join $top ,]
set title ''
set size 1,0.42
set origin 0,0
set tmargin 0.5
set bmargin 3
set format x '%g'
set xlabel 'temperature (C)'
set ylabel 'reading error (C)'
set yrange \[-0.15:0.65\]
set ytics 0.1
set key top center horizontal nobox samplen 2 noopaque
set key title sprintf('read through %.3f mV + %.3f uV/C x T; largest |error|', [expr {$a * 1e3}], [expr {$b * 1e6}])
plot [join $bottom ,]
unset multiplot
"
}

# b: residual against each corner's own least-squares line
try_plot nonlinearity {
    if {![info exists tr]} {
        set tr [transfer]
    }
    set lines {}
    foreach c $corners {
        set f [dict get $tr $c file]
        set t [format "%s  nl_c %.3f C" $c [dict get $tr $c nl_c]]
        set ls "lc rgb '[dict get $colour $c]' pt [dict get $point $c] ps 0.8"
        lappend lines "'$f' using 1:4 with linespoints $ls title '$t'"
    }
    gnuplot nonlinearity "$style
set title 'Residual against the best-fit line of each corner (dc_temp, extracted core)'
set xlabel 'temperature (C)'
set ylabel 'residual (C)'
set xrange \[-45:130\]
set yrange \[-0.25:0.3\]
set key top center box opaque
set arrow 1 from graph 0, first 0.2 to graph 1, first 0.2 nohead dt 2 lc rgb '#808080'
set arrow 2 from graph 0, first -0.2 to graph 1, first -0.2 nohead dt 2 lc rgb '#808080'
set label 1 'stretch limit +-0.2 C (binding +-0.5 C)' at graph 0.5, first -0.225 center textcolor rgb '#606060'
plot [join $lines ,]
"
}

# c: wake-up of the tran bench at tt; the figures are the bench's own
try_plot wake_up {
    set dir [file join $run_dir spec tran tt]
    set wave [file join $dir tran_vdiff.txt]
    if {![file isfile $wave]} {
        error "waveform not found: $wave (written by the tran bench's wrdata line; run tran at tt)"
    }
    set log [read_text [file join $dir run.log]]
    set settled [figure $log settled_mv "$dir/run.log"]
    set wake [figure $log wake_us "$dir/run.log"]
    set rdy [figure $log rdy_us "$dir/run.log"]
    set rows [read_table $wave 2]
    set ten 5.0
    set band [expr {0.5 * $S0 * 1e3}]
    set t_end [expr {[lindex $rows end 0] * 1e6}]
    set t_rdy [expr {$ten + $rdy}]
    set t_wake [expr {$ten + $wake}]
    set lo [expr {$settled - 4 * $band}]
    set hi [expr {$settled + 4 * $band}]
    gnuplot wake_up "$style
set multiplot
set lmargin 10
set rmargin 3
set xrange \[0:$t_end\]
set size 1,0.5
set origin 0,0.5
set title 'Wake-up at tt, 27 C, 1.8 V (tran, extracted core)'
set ylabel 'VP-VN (mV)'
set format x ''
set bmargin 0.5
set yrange \[*:*\]
set arrow 1 from $ten, graph 0 to $ten, graph 1 nohead dt 3 lc rgb '#808080'
set label 1 'EN' at $ten, graph 0.9 offset 0.5,0
set arrow 2 from $t_rdy, graph 0 to $t_rdy, graph 1 nohead dt 2 lc rgb '#009e73'
set label 2 sprintf('RDY %.1f us after EN', $rdy) at $t_rdy, graph 0.15 offset 0.5,0 textcolor rgb '#009e73'
unset key
plot '$wave' using (\$1*1e6):(\$2*1e3) with lines lc rgb '#000000' notitle
set title ''
set size 1,0.5
set origin 0,0
set tmargin 0.5
set bmargin 3
set format x '%g'
set xlabel 'time (us)'
set ylabel 'VP-VN (mV)'
set yrange \[$lo:$hi\]
unset label 1
unset label 2
set arrow 3 from $t_wake, graph 0 to $t_wake, graph 1 nohead dt 2 lc rgb '#d55e00'
set label 3 sprintf('wake-up %.1f us after EN', $wake) at $t_wake, graph 0.12 offset 0.5,0 textcolor rgb '#d55e00'
set object 1 rect from graph 0, first [expr {$settled - $band}] to graph 1, first [expr {$settled + $band}] fc rgb '#cfe8f5' fs solid noborder behind
set key top right box opaque
plot '$wave' using (\$1*1e6):(\$2*1e3) with lines lc rgb '#000000' title 'VP-VN', \\
     NaN with boxes fs solid fc rgb '#cfe8f5' title sprintf('settled %.3f mV +- 0.5 C x S0', $settled)
unset multiplot
"
}

# d: the model's mismatch study, one reading error in C a line
if {$study eq ""} {
    puts "mismatch.png: not made (no MODEL_STUDY_FILE given)"
} else {
    try_plot mismatch {
        set rows [read_table [file normalize $study] 1]
        set n [llength $rows]
        if {$n < 100} {
            error "$study: $n samples, at least 100 are needed"
        }
        set sum 0.0
        foreach r $rows { set sum [expr {$sum + $r}] }
        set mean [expr {$sum / $n}]
        set ss 0.0
        foreach r $rows { set ss [expr {$ss + ($r - $mean) ** 2}] }
        set sigma [expr {sqrt($ss / ($n - 1))}]
        if {!($sigma > 0)} {
            error "$study: every sample is the same"
        }
        # bins of 1, 2 or 5 x 10^k near sigma / 5
        set raw [expr {$sigma / 5.0}]
        set decade [expr {10.0 ** floor(log10($raw))}]
        foreach m {1 2 5 10} {
            set width [expr {$m * $decade}]
            if {$width >= $raw} break
        }
        set counts [dict create]
        foreach r $rows {
            dict incr counts [expr {int(floor($r / $width))}]
        }
        set hist [file join $work mismatch_hist.txt]
        set fh [open $hist w]
        foreach k [lsort -integer [dict keys $counts]] {
            puts $fh "[expr {($k + 0.5) * $width}] [dict get $counts $k]"
        }
        close $fh
        set m3lo [expr {$mean - 3 * $sigma}]
        set m3hi [expr {$mean + 3 * $sigma}]
        gnuplot mismatch "$style
set title sprintf('Reading error under mismatch, model, %d samples', $n)
set xlabel 'reading error (C)'
set ylabel sprintf('samples per %g C bin', $width)
set style fill solid 0.6 border lc rgb '#404040'
set boxwidth $width
set yrange \[0:*\]
set key top right box opaque
set arrow 1 from $mean, graph 0 to $mean, graph 1 nohead front lc rgb '#000000'
set arrow 2 from $m3lo, graph 0 to $m3lo, graph 1 nohead dt 2 lc rgb '#d55e00'
set arrow 3 from $m3hi, graph 0 to $m3hi, graph 1 nohead dt 2 lc rgb '#d55e00'
set label 1 sprintf(\"mean %.3f C\\nsigma %.4f C\\n3 sigma %.3f C\", $mean, $sigma, 3 * $sigma) at graph 0.03, graph 0.9
plot '$hist' using 1:2 with boxes lc rgb '#56b4e9' title 'samples', \\
     NaN with lines dt 2 lc rgb '#d55e00' title 'mean +- 3 sigma'
"
    }
}

if {[llength $errors]} {
    foreach e $errors {
        puts stderr "plots: error: $e"
    }
    exit 1
}
