# seq_reset: Icarus reset test of the sequencer (signoff command bench, no corners)
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set out $env(SIGNOFF_DIR)
} else {
  set out $root/build/seq_reset
}
file mkdir $out

proc fail {message} {
  puts stderr "seq_reset: $message"
  exit 1
}

# build
if {[catch {exec iverilog -g2012 -Wall -s seq_reset_tb -o $out/seq_reset.vvp \
      $root/benches/seq_reset_tb.sv $root/rtl/abotemp_seq.sv >& $out/build.log} message]} {
  fail "iverilog failed ($message), see $out/build.log"
}

# run
if {[catch {exec vvp -n $out/seq_reset.vvp >& $out/sim.log} message]} {
  fail "simulation failed ($message), see $out/sim.log"
}
set file [open $out/sim.log]
set log [read $file]
close $file
if {![regexp {\$finish called} $log]} {
  fail "simulation did not reach its end, see $out/sim.log"
}

# figures
foreach line [split $log \n] {
  if {[string match UNKNOWN* $line]} { puts $line }
}
if {![regexp -line {^unknown_outputs = ([0-9]+)$} $log -> unknown]} {
  fail "no figure unknown_outputs in $out/sim.log"
}
puts "unknown_outputs = $unknown"
if {![regexp -line {^rdy_clocks = ([0-9]+)$} $log -> clocks]} {
  fail "RDY never rose, see $out/sim.log"
}
puts "rdy_clocks = $clocks"
