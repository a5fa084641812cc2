# Long studies of the real-number model (make model_studies)
# Usage: tclsh tools/model_study.tcl mismatch|linearity|ripple OUT_DIR
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2 || [lindex $argv 0] ni {mismatch linearity ripple}} {
    puts stderr "usage: tclsh tools/model_study.tcl mismatch|linearity|ripple OUT_DIR"
    exit 2
}
lassign $argv study out
file mkdir $out
set out [file normalize $out]
set config [file join $root signoff abotemp.toml]
set s0 233.35e-6
set k_q 8.617333262e-5

proc fail {message} {
    puts stderr "model_study: $message"
    exit 1
}

# model bench runs through signoff; returns the run folder of each corner and temperature
proc bench_runs {name args} {
    global config out root
    set dir [file join $out $name]
    file delete -force $dir
    cd $root
    if {[catch {exec signoff sim $config model {*}$args --out $dir 2>@1} log]} {
        fail "signoff sim model $args failed:\n$log"
    }
    return [lsort [glob -nocomplain -type d [file join $dir spec model *]]]
}

proc read_params {file} {
    if {![file exists $file]} { fail "no parameter file $file" }
    set fh [open $file]
    set params {}
    foreach line [split [read $fh] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "unreadable line in $file: $line"
        }
        dict set params [lindex $line 0] [lindex $line 1]
    }
    close $fh
    return $params
}

proc write_params {file params comment} {
    set fh [open $file w]
    puts $fh "# $comment"
    dict for {key value} $params { puts $fh "$key $value" }
    close $fh
}

proc mean {values} { expr {[tcl::mathop::+ {*}$values] / double([llength $values])} }
proc sigma {values} {
    set m [mean $values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $m) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# a standard normal draw (Box-Muller on Tcl's seeded generator)
proc gauss {} {
    set u [expr {1.0 - rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}
}

proc compile {top files} {
    global out root
    set vvp [file join $out $top.vvp]
    set sources [lmap f $files {file join $root $f}]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    return $vvp
}

proc figures {text want} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z_]+) = (\S+)} $line -> key value]} { dict set found $key $value }
    }
    foreach key $want {
        if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
            fail "no figure $key in:\n$text"
        }
    }
    return $found
}

# Mismatch: the spread of units, PNPs and ideality from the kit's own mismatch model (the model
# bench on 20 seeded samples at tt), then 10,000 model samples with those spreads and the
# selector offset of the hold bench.
proc study_mismatch {} {
    global out
    set units {}
    set saturation {}
    set ideality {}
    foreach run [bench_runs mc --corner tt --samples 20] {
        if {![string match *_sample_* $run]} continue
        set params [read_params [file join $run params.txt]]
        set iu [lmap k [lsort -integer [lmap key [dict keys $params iu.*] {string range $key 3 end}]] {dict get $params iu.$k}]
        set m [mean $iu]
        foreach v $iu { lappend units [expr {$v / $m - 1.0}] }
        set is [lmap q {1 2 3 4} {dict get $params is.$q}]
        set m [mean $is]
        foreach v $is { lappend saturation [expr {$v / $m - 1.0}] }
        set n [lmap q {1 2 3 4} {dict get $params n.$q}]
        set m [mean $n]
        foreach v $n { lappend ideality [expr {$v - $m}] }
    }
    if {[llength $units] != 320} { fail "expected 20 mismatch samples of 16 units, got [llength $units] units" }
    # pooled within a sample: the sample's own mean takes one degree of freedom of 16 and of 4
    set sigma_iu [expr {[sigma $units] * sqrt(16.0 / 15.0)}]
    set sigma_is [expr {[sigma $saturation] * sqrt(4.0 / 3.0)}]
    set sigma_n [expr {[sigma $ideality] * sqrt(4.0 / 3.0)}]
    set sigma_offset_c 0.064
    set fh [open [file join $out sigmas.txt] w]
    puts $fh "sigma_iu $sigma_iu\nsigma_is $sigma_is\nsigma_n $sigma_n\nsigma_offset_c $sigma_offset_c"
    close $fh
    puts "unit current sigma = [format %.4f [expr {$sigma_iu * 100}]] % (kit mismatch, 20 samples of 16 units)"
    puts "PNP saturation current sigma = [format %.4f [expr {$sigma_is * 100}]] %"
    puts "PNP ideality sigma = [format %.2e $sigma_n]"
    puts "selector offset sigma = $sigma_offset_c C (hold bench, 30 samples)"

    set vvp [compile abotemp_study {model/abotemp_study.sv model/abotemp_model.sv}]
    if {[catch {exec vvp -n $vvp +model_params=[file join $::root model params_tt.txt] +study=mismatch \
            +out=[file join $out mismatch.txt] +samples=10000 +seed=1 +sigma_iu=$sigma_iu \
            +sigma_is=$sigma_is +sigma_n=$sigma_n +sigma_offset_c=$sigma_offset_c 2>@1} log]} {
        fail "the mismatch study failed: $log"
    }
    set found [figures $log {samples sigma_c three_sigma_c worst_c}]
    puts "model reading, 10,000 samples: sigma [dict get $found sigma_c] C, 3 sigma [dict get $found three_sigma_c] C, worst [dict get $found worst_c] C"
    puts "  (each sample's errors in [file join $out mismatch.txt])"
}

# Linearity: the model bench at -40, 27 and 125 C at each corner; the ideality and the unit
# current become quadratics in temperature through the three runs, IS(T) takes the XTI and EG
# that fit them; the model then gives the 32 sub-states at every degree, read by tools/nonlin.py.
proc study_linearity {} {
    global out root k_q
    set vvp [compile abotemp_study {model/abotemp_study.sv model/abotemp_model.sv}]
    foreach corner {tt ss_cold ff_hot} {
        set runs [bench_runs lin_$corner --corner $corner --at temp=-40,27,125]
        foreach temp {-40 27 125} {
            set run [lsearch -inline -regexp $runs "_temp_${temp}(\\.0)?$"]
            if {$run eq ""} { fail "no model run at $corner, $temp C" }
            set p($temp) [read_params [file join $run params.txt]]
            set n($temp) [mean [lmap q {1 2 3 4} {dict get $p($temp) n.$q}]]
            set iu($temp) [mean [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {dict get $p($temp) iu.$k}]]
            set is($temp) [mean [lmap q {1 2 3 4} {dict get $p($temp) is.$q}]]
        }
        # quadratics through three points, in dT = T - 27
        set a -67.0
        set b 98.0
        set n_a [expr {$n(-40) - $n(27)}]
        set n_b [expr {$n(125) - $n(27)}]
        set n_t2 [expr {($n_b / $b - $n_a / $a) / ($b - $a)}]
        set n_t1 [expr {$n_a / $a - $n_t2 * $a}]
        set i_a [expr {$iu(-40) / $iu(27) - 1.0}]
        set i_b [expr {$iu(125) / $iu(27) - 1.0}]
        set iu_t2 [expr {($i_b / $b - $i_a / $a) / ($b - $a)}]
        set iu_t1 [expr {$i_a / $a - $iu_t2 * $a}]
        # n(T) ln(IS(T)/IS) = XTI ln(T/T0) + EG (T/T0 - 1) / Vt(T): two equations, two unknowns
        set t0 300.15
        foreach temp {-40 125} {
            set t [expr {$temp + 273.15}]
            set rows($temp) [list [expr {log($t / $t0)}] [expr {($t / $t0 - 1.0) / ($k_q * $t)}] \
                                 [expr {$n($temp) * log($is($temp) / $is(27))}]]
        }
        lassign $rows(-40) a1 b1 c1
        lassign $rows(125) a2 b2 c2
        set det [expr {$a1 * $b2 - $a2 * $b1}]
        set xti [expr {($c1 * $b2 - $c2 * $b1) / $det}]
        set eg [expr {($a1 * $c2 - $a2 * $c1) / $det}]
        set params $p(27)
        foreach key {n_t1 n_t2 iu_t1 iu_t2 xti eg} { dict set params $key [set $key] }
        set file [file join $out lin_$corner.params]
        write_params $file $params "model parameters at $corner with temperature terms from the model bench at -40, 27 and 125 C (tools/model_study.tcl)"
        set sweep [file join $out lin_$corner.txt]
        if {[catch {exec vvp -n $vvp +model_params=$file +study=linearity +out=$sweep 2>@1} log]} {
            fail "the linearity study failed at $corner: $log"
        }
        if {[catch {exec python3 [file join $root tools nonlin.py] $sweep 2>@1} log]} {
            fail "nonlin.py failed on $sweep: $log"
        }
        set found [figures $log {nl_c slope_uv_per_c n_eff}]
        puts "$corner: model nonlinearity [dict get $found nl_c] C over -40..125 C in 1 C steps, slope [dict get $found slope_uv_per_c] uV/C, n_eff [dict get $found n_eff]  (n_t1 [format %.3e $n_t1], n_t2 [format %.3e $n_t2], iu_t1 [format %.3e $iu_t1], XTI [format %.2f $xti], EG [format %.3f $eg])"
    }
}

# Ripple tone: 100 model transients at ff_hot (least filter attenuation, 27 C) with random unit
# errors of the kit's spread (from the mismatch study's sigmas.txt).
proc study_ripple {} {
    global out root
    set sigmas [read_params [file join $out sigmas.txt]]
    set sigma_iu [dict get $sigmas sigma_iu]
    set run [lindex [bench_runs ripple --corner ff_hot] 0]
    set nominal [read_params [file join $run params.txt]]
    set vvp [compile model_tb {benches/model_tb.sv model/abotemp_model.sv rtl/abotemp_seq.sv}]
    expr {srand(1)}
    set ripples {}
    for {set i 0} {$i < 100} {incr i} {
        set params $nominal
        for {set k 0} {$k < 16} {incr k} {
            set g [gauss]
            dict set params iu.$k [expr {[dict get $nominal iu.$k] * (1.0 + $sigma_iu * $g)}]
            dict set params iul.$k [expr {[dict get $nominal iul.$k] * (1.0 + $sigma_iu * $g)}]
        }
        set file [file join $out ripple_sample.params]
        write_params $file $params "ripple study sample $i"
        if {[catch {exec vvp -n $vvp +model_params=$file 2>@1} log]} {
            fail "the ripple study failed at sample $i: $log"
        }
        lappend ripples [dict get [figures $log model_ripple_c] model_ripple_c]
    }
    set worst [tcl::mathfunc::max {*}$ripples]
    puts "ripple at ff_hot, 27 C, 100 samples of unit errors (sigma [format %.3f [expr {$sigma_iu * 100}]] %): mean [format %.4f [mean $ripples]] C, sigma [format %.4f [sigma $ripples]] C, worst [format %.4f $worst] C"
}

study_$study
