# The macro's abstract. Labels on pin purpose arrive as ports, which alone become PINs;
# -hide covers the rest of the cell with obstructions.
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
# Magic's port commands act within the box
select top cell
array set kind {
    VIN {input analog} INN {input analog} OUT {output analog}
    HEAVY {input signal} TRIM0 {input signal} TRIM1 {input signal} TRIM2 {input signal}
    TRIM3 {input signal} TRIM4 {input signal} CLK {input clock} TEST_EN {input signal}
    DONE {output signal} PASS {output signal}
    VDD {inout power} VSS {inout ground} VDDD {inout power} VSSD {inout ground}
}
set seen {}
for {set i [port first]} {$i >= 0} {set i [port $i next]} {
    set name [port $i name]
    if {![info exists kind($name)]} {
        puts stderr "lef: port $name has no direction"
        exit 1
    }
    port $i class [lindex $kind($name) 0]
    port $i use [lindex $kind($name) 1]
    lappend seen $name
    if {[llength $seen] > 100} break
}
puts "lef: ports [lsort $seen]"
lef write $::env(LEF_OUT) -hide
quit -noprompt
