# Abstract LEF of one cell from GDS with Magic, IHP SG13G2.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lef.tcl
# Env: LEF_GDS (GDS path), LEF_TOP (top cell), LEF_OUT (LEF file),
#      LEF_POWER / LEF_GROUND (space separated port names, default "vdd" / "vss"),
#      LEF_INPUT / LEF_OUTPUT (signal ports with that direction; other signals are inout).
proc envor {name def} { if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) } { return $def } }
set gds [file normalize $::env(LEF_GDS)]
set top $::env(LEF_TOP)
set out [file normalize $::env(LEF_OUT)]
set pwr [envor LEF_POWER vdd]
set gnd [envor LEF_GROUND vss]
set inp [envor LEF_INPUT ""]
set outp [envor LEF_OUTPUT ""]

gds readonly true
gds read $gds
load $top
select top cell
puts "LEF: FIXED_BBOX [property FIXED_BBOX]"
set i [port first]
while {$i != -1} {
    set n [port $i name]
    if {[lsearch -exact $pwr $n] >= 0} {
        port $i use power; port $i class inout
    } elseif {[lsearch -exact $gnd $n] >= 0} {
        port $i use ground; port $i class inout
    } else {
        port $i use signal
        if {[lsearch -exact $inp $n] >= 0} { port $i class input
        } elseif {[lsearch -exact $outp $n] >= 0} { port $i class output
        } else { port $i class inout }
    }
    puts "LEF: port $i $n [port $i use] [port $i class]"
    set i [port $i next]
}
file mkdir [file dirname $out]
lef write $out -hide
quit -noprompt
