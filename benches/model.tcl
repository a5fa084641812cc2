# model bench: block runs feed the real-number model, which is compared with the transistors
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches spice_run.tcl]
foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($var)]} {
        puts stderr "model: $var is not set (run it from signoff)"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set s0 233.35e-6
set k_q 8.617333262e-5
set vt [expr {$k_q * ($env(SIGNOFF_TEMP) + 273.15)}]

proc deck {name body} {
    global dir env
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* model: $name\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\""
    puts $fh $body
    close $fh
    return [spice_run $dir $name.sp $name.log]
}

# Reads `key value` lines that a deck echoed; every key in want must be there.
proc values {log want} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([a-z_][a-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                puts stderr "model: unreadable value in `$line`"
                exit 1
            }
            dict set found $key $value
        }
    }
    foreach key $want {
        if {![dict exists $found $key]} {
            puts stderr "model: the block run printed no $key"
            exit 1
        }
    }
    return $found
}

set options ".option reltol=1e-6 vntol=1e-10 abstol=1e-15"

# unit currents and the transistors' average
# One sweep of the analog chain's 32 static sub-states (tran's DC twin) gives each unit's
# mirror current, on the low branch in its own sub-state 2k and on the high branch in the next
# unit's, and the averaged VP-VN that the model is compared with. The extracted core keeps the
# units' net names, so the mirror device of unit k is the one whose drain is xuK_sm; a
# schematic core names it xuK.xm1.
set fh [open $env(SIGNOFF_NETLIST)]
set netlist [read $fh]
close $fh
set probes {}
for {set k 0} {$k < 16} {incr k} {
    if {[regexp -line -nocase "^(x\\S+) xu${k}_sm vbp vdd vdd sky130_fd_pr__pfet_01v8 " $netlist -> inst]} {
        set inst [string tolower $inst]
    } elseif {[regexp -nocase {\.subckt abotemp_unit } $netlist]} {
        set inst xu$k.xm1
    } else {
        puts stderr "model: no mirror device of unit $k in $env(SIGNOFF_NETLIST)"
        exit 1
    }
    lappend probes "@m.xtc.$inst.msky130_fd_pr__pfet_01v8\[id\]"
}
set echoes ""
for {set k 0} {$k < 16} {incr k} {
    set probe [lindex $probes $k]
    append echoes "let id = abs($probe)\n"
    append echoes "let low = id\[[expr {2 * $k}]\]\n"
    append echoes "let high = id\[[expr {2 * (($k + 1) % 16)}]\]\n"
    append echoes "echo \"iu.$k = \$&high\"\necho \"iul.$k = \$&low\"\n"
}
set log [deck twin "$options
.include \"[file join $root benches tran_twin.cir]\"
.save [join $probes]
.control
optran 1 1 1 0 0 0
dc vtkk 0 31 1
${echoes}let avg_mv = mean(v(tvp) - v(tvn))*1e3
echo \"avg_mv = \$&avg_mv\"
.endc
.end"]
set keys avg_mv
for {set k 0} {$k < 16} {incr k} { lappend keys iu.$k iul.$k }
set units [values $log $keys]
set iu {}
set iul {}
for {set k 0} {$k < 16} {incr k} {
    lappend iu [dict get $units iu.$k]
    lappend iul [dict get $units iul.$k]
}
set iu_mean [expr {[tcl::mathop::+ {*}$iu] / 16.0}]
if {$iu_mean < 0.1e-6 || $iu_mean > 2e-6} {
    puts stderr "model: unit current [expr {$iu_mean*1e6}] uA, outside 0.1..2 uA: the bias did not start"
    exit 1
}

# PNPs
# Each device alone at the two currents it carries in the macro (half a branch); n and IS fit
# VEB at those two points.
set i_lo [expr {$iu_mean / 2.0}]
set i_hi [expr {15.0 * $iu_mean / 2.0}]
set pnps {}
set alters {}
set echo_lo {}
set echo_hi {}
foreach q {1 2 3 4} {
    append pnps "XQ$q 0 0 e$q sky130_fd_pr__pnp_05v5_W3p40L3p40\nIQ$q 0 e$q $i_lo\n"
    append alters "alter iq$q dc = $i_hi\n"
    append echo_lo "let v = v(e$q)\necho \"veb_lo.$q = \$&v\"\n"
    append echo_hi "let v = v(e$q)\necho \"veb_hi.$q = \$&v\"\n"
}
set log [deck pnp "$options
$pnps
.control
op
${echo_lo}${alters}op
${echo_hi}.endc
.end"]
set want {}
foreach q {1 2 3 4} { lappend want veb_lo.$q veb_hi.$q }
set veb [values $log $want]
foreach q {1 2 3 4} {
    set vlo [dict get $veb veb_lo.$q]
    set vhi [dict get $veb veb_hi.$q]
    set n($q) [expr {($vhi - $vlo) / ($vt * log($i_hi / $i_lo))}]
    set is($q) [expr {$i_lo * exp(-$vlo / ($n($q) * $vt))}]
}

# filter resistors
set log [deck filt "$options
VIN in 0 0.7
VOUT out 0 0.6
VBYP byp 0 0
VBYPB bypb 0 {vdd}
XF {vdd} 0 in out byp bypb abotemp_filt
VVDD vdd 0 {vdd}
.control
op
let r1 = (v(in) - v(xf.n1))/abs(i(vin))
let r2 = (v(xf.n1) - v(out))/abs(i(vin))
echo \"r1 = \$&r1\"
echo \"r2 = \$&r2\"
.endc
.end"]
set filt [values $log {r1 r2}]

# parameter file
set fh [open [file join $dir params.txt] w]
puts $fh "# abotemp model parameters: corner $env(SIGNOFF_CORNER), $env(SIGNOFF_TEMP) C (written by benches/model.tcl from its block runs)"
puts $fh "tref_c $env(SIGNOFF_TEMP)"
puts $fh "temp_c $env(SIGNOFF_TEMP)"
for {set k 0} {$k < 16} {incr k} { puts $fh "iu.$k [lindex $iu $k]\niul.$k [lindex $iul $k]" }
foreach q {1 2 3 4} {
    puts $fh "is.$q $is($q)"
    puts $fh "n.$q $n($q)"
}
puts $fh "r1 [dict get $filt r1]"
puts $fh "r2 [dict get $filt r2]"
puts $fh "# capacitors and bypass: design values"
puts $fh "c1 20e-12\nc2 10e-12\nc_hold 4e-12\nc_load 2e-12\nr_byp 30e3"
close $fh

# the model, driven by the sequencer
set sources [lmap f {benches/model_tb.sv model/abotemp_model.sv rtl/abotemp_seq.sv} {file join $root $f}]
if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] {*}$sources 2>@1} message]} {
    puts stderr "model: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n [file join $dir model.vvp] +model_params=[file join $dir params.txt] \
                > [file join $dir model.log] 2>@1} message]} {
    puts stderr "model: the model's run failed: $message (see $dir/model.log)"
    exit 1
}
set fh [open [file join $dir model.log]]
set model [values [read $fh] {model_settled_mv model_static_mv model_wake_us}]
close $fh

# figures
set model_mv [dict get $model model_settled_mv]
set chip_mv [dict get $units avg_mv]
set iu_min [tcl::mathfunc::min {*}$iu]
set iu_max [tcl::mathfunc::max {*}$iu]
puts "agree_c = [format %.4f [expr {abs($model_mv - $chip_mv) * 1e-3 / $s0}]]"
puts "model_mv = [format %.4f $model_mv]"
puts "transistor_mv = [format %.4f $chip_mv]"
puts "model_read_err_c = [format %.3f [expr {$model_mv * 1e-3 / $s0 - 273.15 - $env(SIGNOFF_TEMP)}]]"
puts "model_wake_us = [dict get $model model_wake_us]"
puts "iu_ua = [format %.5f [expr {$iu_mean * 1e6}]]"
puts "iu_spread_pct = [format %.5f [expr {($iu_max - $iu_min) / $iu_mean * 100.0}]]"
puts "n_mean = [format %.5f [expr {($n(1) + $n(2) + $n(3) + $n(4)) / 4.0}]]"
