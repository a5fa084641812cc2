# abotemp_seq through the stock OpenROAD flow (sky130hd), then timing and violations of the routed design

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc need_file {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  return $path
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $env(SIGNOFF_DIR)]
} else {
  set work $root/build/flow
}
set design abotemp_seq
set sdc $root/flow/abotemp_seq.sdc
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# Must match SLOW_LIB_FILES and FAST_LIB_FILES in config.mk.
set corners [list \
  slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib]

# fresh run
foreach dir {logs objects reports results} {
  file delete -force $work/$dir/sky130hd/$design
}
file mkdir $work
set make_log $work/make.log
set make_args [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=1]
if {[catch {exec {*}$make_args finish >& $make_log}]} {
  set log [open $make_log]
  set lines [split [string trimright [read $log]] \n]
  close $log
  fail "make failed (see $make_log):\n[join [lrange $lines end-15 end] \n]"
}

set results $work/results/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
set odb [need_file $results/6_final.odb]
set spef [need_file $results/6_final.spef]
set drc_report [need_file $reports/5_route_drc.rpt]

# Timing, one corner a session. The gated clock hides the AND gate's own gating check,
# so a second pass without it times the enable latch against the clock at the gate.
set sta_template {
  read_liberty @LIB@
  read_db @ODB@
  read_sdc @SDC@
  read_spef @SPEF@
  set_propagated_clock [all_clocks]
  check_setup -verbose
  report_checks -path_delay max -group_path_count 5 -digits 3
  report_checks -path_delay min -group_path_count 5 -digits 3
  puts "figure setup_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
  puts "figure hold_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"

  # gating check
  delete_generated_clock [get_clocks gclk]
  sta::set_gated_clk_checks_enabled 1
  set gating 0
  foreach end [find_timing_paths -path_delay min_max -group_path_count 100 -endpoint_path_count 1] {
    if {[$end is_gated_clock]} {
      puts "figure gating_[$end min_max]_ns [sta::time_sta_ui [$end slack]]"
      incr gating
    }
  }
  puts "figure gating_checks $gating"
  report_checks -path_delay min_max -format end -group_path_count 5
}
set setup_ns {}
set hold_ns {}
foreach {corner lib} $corners {
  need_file $lib
  set script $work/sta_$corner.tcl
  set out [open $script w]
  puts $out [string map [list @LIB@ $lib @ODB@ $odb @SDC@ $sdc @SPEF@ $spef] $sta_template]
  close $out
  set report $work/sta_$corner.rpt
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $report}]} {
    fail "OpenSTA failed at the $corner corner (see $report)"
  }
  set in [open $report]
  set text [read $in]
  close $in
  foreach key {setup_ns hold_ns gating_max_ns gating_min_ns gating_checks} {
    if {![regexp "\nfigure $key (\[-+0-9.eE\]+)\n" $text -> value($key)]} {
      fail "no $key in $report"
    }
    if {abs($value($key)) > 1e6} {
      fail "$key at the $corner corner is $value($key): no constrained path"
    }
  }
  if {$value(gating_checks) != 2} {
    fail "$value(gating_checks) gating checks at the $corner corner, expected setup and hold"
  }
  lappend setup_ns $value(setup_ns) $value(gating_max_ns)
  lappend hold_ns $value(hold_ns) $value(gating_min_ns)
  puts stderr [format "flow: %s corner: setup %.3f ns, hold %.3f ns, gating %.3f / %.3f ns" \
    $corner $value(setup_ns) $value(hold_ns) $value(gating_max_ns) $value(gating_min_ns)]
}

# detailed router's DRC report: one "violation type" line each
set in [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $in]]
close $in

# antenna check of the final design
set script $work/antenna.tcl
set out [open $script w]
puts $out "read_db $odb\ncheck_antennas -verbose -report_file $work/antenna.rpt"
close $out
set report $work/antenna.log
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $report}]} {
  fail "check_antennas failed (see $report)"
}
set in [open $report]
set text [read $in]
close $in
if {![regexp {ANT-0002\] Found (\d+) net violations} $text -> antenna_nets]} {
  fail "no antenna count in $report"
}
regexp {ANT-0001\] Found (\d+) pin violations} $text -> antenna_pins
if {![info exists antenna_pins]} {
  fail "no antenna pin count in $report"
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_ns]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_ns]]
puts "violations = [expr {$drc_count + $antenna_pins}]"
