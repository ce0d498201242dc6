# Parasitic (R+C) extraction of one cell from GDS with Magic, IHP SG13G2.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc pex.tcl
# Env: PEX_GDS (GDS path), PEX_TOP (top cell), PEX_OUT (output dir),
#      optional PEX_CTHRESH (fF, default 0), PEX_RTHRESH (ohm, default 0),
#      PEX_RTOL (extresist tolerance, default 1), PEX_NORES=1 (C-only).
# Writes $PEX_OUT/<top>.spice (raw Magic netlist; knitphase.pex post-processes it).
proc envor {name def} { if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) } { return $def } }
set gds  [file normalize $::env(PEX_GDS)]
set top  $::env(PEX_TOP)
set out  [file normalize $::env(PEX_OUT)]
set cth  [envor PEX_CTHRESH 0]
set rth  [envor PEX_RTHRESH 0]
set rtol [envor PEX_RTOL 1]
set nores [envor PEX_NORES 0]
file mkdir $out
cd $out
set t0 [::tcl::clock::milliseconds]

# Read-only keeps the PCell subcells as they are in the GDS (no Magic regeneration).
gds readonly true
gds read $gds
load $top
select top cell
expand
puts "PEX: read [expr {[::tcl::clock::milliseconds]-$t0}] ms"

# Flatten so the extracted devices and their parasitics live in one cell (ext2spice
# hierarchy off then gives plain X cards for the PCell devices in the top .subckt).
flatten ${top}_pexflat
load ${top}_pexflat
cellname delete $top
cellname rename ${top}_pexflat $top
select top cell

extract path $out
extract style ngspice()
if {!$nores} { extract do resistance }
extract do capacitance
extract do coupling
extract do length
extract all
puts "PEX: extract [expr {[::tcl::clock::milliseconds]-$t0}] ms"

if {!$nores} {
    ext2sim labels on
    ext2sim
    extresist tolerance $rtol
    extresist all
    puts "PEX: extresist [expr {[::tcl::clock::milliseconds]-$t0}] ms"
}

ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh $cth
ext2spice rthresh $rth
ext2spice merge none
ext2spice subcircuit top on
if {!$nores} { ext2spice extresist on }
ext2spice -o $out/$top.spice
puts "PEX: done [expr {[::tcl::clock::milliseconds]-$t0}] ms"
quit -noprompt
