# abotemp_core's netlist with route resistance, a Magic batch script that `make layout` runs in build/layout/rc

proc fail {message} {
    puts stderr "abotemp_core_rc: $message"
    exit 1
}

# The kit's values: sheet resistance, width bias and temperature coefficients of each metal, and
# the resistance and temperature coefficients of each via, read from its ngspice model files.
# Each resistor is written as its value at 27 C (ngspice's nominal temperature, where the kit's
# metal models give rsh l / (w + dw)) with the kit's coefficients, since signoff compares a
# resistor with a model as a device of the schematic but takes one with a value as wire.
proc kit_value {file name} {
    global kit
    set path $kit/$file
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set text [read $fh]
    close $fh
    if {![regexp -line "(?:^|\\s|\\+)$name\\s*=\\s*\\x7b?\\s*(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)(u?)" $text -> value micro]} {
        fail "no $name in $path"
    }
    return [expr {$micro eq "u" ? $value * 1e-6 : $value}]
}
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit $env(PDK_ROOT)/sky130A/libs.tech/combined
foreach {layer model} {metal1 m1 metal2 m2 metal3 m3} {
    set card sky130_fd_pr__res_generic_$model
    set rsh($layer) [kit_value continuous/parameters_res_nom.spice sw_${card}_rs]
    set dw($layer) [expr {1e6 * ([kit_value continuous/parameters_res_nom.spice sw_${model}_dw] + [kit_value continuous/models_resistors.spice ${model}_dw])}]
    set tc($layer) "tc1=[kit_value continuous/models_resistors.spice tc1$card] tc2=[kit_value continuous/models_resistors.spice tc2$card]"
}
foreach {type name} {via1 rcvia via2 rcvia2} {
    set ohms($type) [kit_value rescap/res_typical__cap_typical.spice $name]
    set tc($type) "tc1=[kit_value continuous/models_resistors.spice tc1r[string range $name 2 end]] tc2=[kit_value continuous/models_resistors.spice tc2r[string range $name 2 end]]"
}

set routes {}
if {[catch {open ../abotemp_core.routes} fh]} { fail "no route list: $fh" }
while {[gets $fh line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lappend routes $line
}
close $fh
if {[llength $routes] == 0} { fail "the route list is empty" }

set ports {}
if {[catch {open ../../../spice/abotemp_core.spice} fh]} { fail "no schematic: $fh" }
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+abotemp_core\s+(.*)$} $line -> list]} { set ports $list }
}
close $fh
if {[llength $ports] == 0} { fail "no .subckt abotemp_core in the schematic" }

crashbackups stop
drc off
gds read ../abotemp_core.gds
if {[lsearch [cellname list allcells] abotemp_core] < 0} { fail "abotemp_core not in the GDS" }
load abotemp_core
flatten -nolabels flat
load flat

# Cuts and names. With the listed via1 cuts taken out, the emitters, the crossbar terminals and the
# force and sense routes are nets of their own, which the listed wires and vias join again below.
# Every net is named by the listed labels alone, since the kit cells' own labels would otherwise
# name the emitters.
set labels {}
foreach item $routes {
    switch -- [lindex $item 0] {
        cut {
            lassign $item - layer x y
            if {$layer ne "via1"} { fail "cannot cut $layer" }
            box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
            if {[llength [what -list]] == 0} { fail "nothing to cut at $x $y" }
            erase via1
            box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
            paint metal1
            paint metal2
        }
        label {
            lassign $item - name layer x y
            box ${x}um ${y}um ${x}um ${y}um
            label $name c $layer
            lappend labels $name
        }
        res - via - short {}
        default { fail "unknown route item: $item" }
    }
}

# capacitance as signoff's own extraction takes it
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice

set body {}
set nets {}
set fh [open flat.spice]
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\s*(\*|\.subckt|\.ends|\.end\M|$)} $line]} continue
    set line [string map {/ _} $line]
    if {[regexp {^[XC]} $line]} {
        foreach field [lrange $line 1 end] {
            if {[string match *=* $field] || [string match sky130_* $field]} break
            dict set nets $field 1
        }
    }
    lappend body $line
}
close $fh
foreach name [concat $ports $labels] {
    if {![dict exists $nets $name]} { fail "net $name is not in Magic's netlist (a cut that did not separate, or a lost label)" }
}

# route resistors, with the names of one point made one node
proc node {name} {
    global alias
    while {[info exists alias($name)]} { set name $alias($name) }
    return $name
}
foreach item $routes {
    if {[lindex $item 0] eq "short"} {
        lassign $item - a b
        if {[node $a] ne [node $b]} { set alias([node $b]) [node $a] }
    }
}
set resistors {}
set n 0
foreach item $routes {
    if {[lindex $item 0] in {res via}} {
        set item [lreplace $item 1 2 [node [lindex $item 1]] [node [lindex $item 2]]]
        if {[lindex $item 1] eq [lindex $item 2]} { fail "a resistor shorted by its own route: $item" }
    }
    switch -- [lindex $item 0] {
        res {
            lassign $item - a b layer length width
            if {![info exists rsh($layer)]} { fail "no sheet resistance for $layer" }
            if {$length <= 0 || $width <= 0} { fail "bad wire: $item" }
            set value [expr {$rsh($layer) * $length / ($width + $dw($layer))}]
            lappend resistors [format "Rr%d %s %s %.6g %s" [incr n] $a $b $value $tc($layer)]
        }
        via {
            lassign $item - a b type
            if {![info exists ohms($type)]} { fail "no resistance for $type" }
            lappend resistors [format "Rr%d %s %s %.6g %s" [incr n] $a $b $ohms($type) $tc($type)]
        }
    }
}

set fh [open ../abotemp_core_rc.spice w]
puts $fh "* abotemp_core, extracted by Magic (capacitance) with the route resistance of layout/abotemp_core.tcl"
puts $fh ".subckt abotemp_core $ports"
puts $fh [join $body \n]
puts $fh "* route resistance"
puts $fh [join $resistors \n]
puts $fh ".ends abotemp_core"
close $fh
puts "abotemp_core_rc: [llength $body] lines from Magic, [llength $resistors] route resistors"
quit -noprompt
