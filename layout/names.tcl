# run in build/pex/CELL; the schematic's net names for probes, xdrva/g as xdrva_g
set block $::env(CELL)
set f [open merged.spice]
set text [read $f]
close $f

# the match sees no wiring capacitors, and one name for the resistor on both sides, whatever its
# width, because the extraction names each width's model and a schematic may use either
proc resistor {line} {regsub -all {sky130_fd_pr__res_high_po_[0-9p]+} $line sky130_fd_pr__res_high_po}
set f [open match.spice w]
foreach line [split $text \n] {
    if {[string match {C*} $line]} continue
    puts $f [resistor $line]
}
close $f
set f [open ../../netlist/$block.spice]
set schematic [read $f]
close $f
set f [open schematic.spice w]
puts $f [resistor $schematic]
close $f
lvs [list match.spice $block] [list schematic.spice $block] \
    $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl names.out
set f [open names.out]
set unique [string match "*Final result: Circuits match uniquely.*" [read $f]]
close $f

# netgen names a flattened net cell:instance/net, the instance without its leading x;
# a layout that does not match keeps Magic's names, since a guess could short two nets
set names {}
foreach line [expr {$unique ? [split $text \n] : {}}] {
    if {![string match {[XC]*} $line]} continue
    foreach word [lrange $line 1 end] {
        if {[string first = $word] >= 0 || [dict exists $names $word]} continue
        if {[catch {netgen::matching node $word} name] || $name eq ""} continue
        if {[regexp {^[^:]*:([^/]+)/(.+)$} $name -> inst net]} {set name x${inst}_$net}
        if {$name ne $word} {dict set names $word $name}
    }
}

# the kit draws threshold mismatch as 1/sqrt(l w mult), and M= alone gives merged fingers one
# finger's sigma, so each merged device carries mult equal to its M
set lines {}
foreach line [split $text \n] {
    set out {}
    foreach word [split $line " "] {
        lappend out [expr {[dict exists $names $word] ? [dict get $names $word] : $word}]
    }
    if {[string match {X*} $line] && [regexp { M=([0-9]+)$} $line -> count]} {
        lappend out mult=$count
    }
    lappend lines [join $out " "]
}
set f [open ../$block.spice w]
puts -nonewline $f [join $lines \n]
close $f
quit
