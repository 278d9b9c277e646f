# run in build/pex
crashbackups stop
drc off
if {[catch {
    gds read ../layout/outphase_core.gds
    load outphase_core
    select top cell
    # pins as ports, in the schematic's order
    port makeall
    set i 0
    foreach name {ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv vss} {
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
