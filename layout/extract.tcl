# run in build/pex/CELL with the cell's name in the environment
crashbackups stop
drc off
set block $::env(CELL)
if {[catch {
    # pins as ports, in the order of the schematic's subcircuit line
    set f [open ../../netlist/$block.spice]
    regexp -line "^\\.subckt $block (\[^\n\]*)\$" [read $f] -> ports
    close $f

    gds read ../../layout/$block.gds
    load $block
    select top cell
    port makeall
    set i 0
    foreach name $ports {
        port $name index [incr i]
    }
    extract no resistance
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    # -d spreads each net's junction area over its devices; lumped on one device, M= would multiply it
    ext2spice -d -o merged.spice
} problem]} {
    puts "Error: $problem"
    exit 1
}
quit -noprompt
