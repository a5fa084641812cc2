# Runs a bench deck on the schematic cells: tclsh benches/on_schematic.tcl DECK

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches spice_run.tcl]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/on_schematic.tcl DECK"
    exit 2
}
foreach var {SIGNOFF_DIR SIGNOFF_HEADER} {
    if {![info exists env($var)]} {
        puts stderr "on_schematic: $var is not set (run it from signoff)"
        exit 2
    }
}
set deck [file join $root [lindex $argv 0]]
set dir $env(SIGNOFF_DIR)

# deck: title, corner header, schematic cells, then the bench's own lines
# Extraction renumbers the devices inside the drawn core, so a deck that reads or alters a core
# device by name (headroom's margins, tran_mm's unit errors) gets the schematic core here, and its
# figures are schematic figures.
set fh [open $deck]
set lines [split [read $fh] "\n"]
close $fh
set out [list [lindex $lines 0] ".include \"$env(SIGNOFF_HEADER)\""]
foreach cell {abotemp_ls abotemp_drv abotemp_bias abotemp_unit abotemp_core abotemp_sel
              abotemp_filt abotemp_clkin} {
    lappend out ".include \"$root/spice/$cell.spice\""
}
foreach line [lrange $lines 1 end] {
    lappend out [string map [list {$ROOT} $root] $line]
}
set fh [open [file join $dir run.sp] w]
puts $fh [join $out "\n"]
close $fh

# run; any ngspice error voids the figures
set log [spice_run $dir run.sp run.log]
foreach line [split $log "\n"] {
    if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
