# ngspice batch run for the command benches
# Runs DECK in DIR and returns its log. Any ngspice error voids the run: the caller exits 1.
proc spice_run {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set fh [open [file join $dir $log]]
    set text [read $fh]
    close $fh
    set bad [regexp -line -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter} $text hit]
    if {$status || $bad} {
        puts stderr "ngspice failed on $deck: [expr {$bad ? $hit : $message}] (see [file join $dir $log])"
        exit 1
    }
    return $text
}
