** tap_ideal: the ideal equivalent of the tap cell, for the benches' floor runs only (never signed off).
** Same pins and internal node names as blocks/tap/xschem/tap.sch. Each transmission gate is an ideal
** switch: a noiseless conductance gsw*V(clk)/vdd that follows the nMOS clock (no charge injection,
** no signal-dependent resistance, no mismatch, no noise); vdd is the bench's supply, the .param of
** its corner file (gsw when the clock is high, at every supply). Each sampling capacitor is the kit's
** cap_cmim with its mismatch draw switched off (mm_ok=0), so Cs = units x the fixture's Cf exactly at
** every corner. A 1 fF capacitance from each plate node to vss keeps the matrix regular while every
** switch is open (without it the floating Cs makes ngspice iterate for minutes); both plates are
** switched between low-impedance nodes at the same potentials in both phases, so it moves no charge.
** This cell's weight is exactly `units`, its offset 0, its distortion and noise nil: what a bench
** reports for it is the bench's own floor (knitphase.cace_run --source ideal).
.subckt tap inp inn vcm p1 p1b p1e p1eb p2 p2b outp outn vdd vss
.param gsw=10m
BS1P inp xp I = gsw*V(p1)/vdd*V(inp,xp)
BS2P yp vcm I = gsw*V(p1e)/vdd*V(yp,vcm)
BS3P xp vcm I = gsw*V(p2)/vdd*V(xp,vcm)
BS4P yp outp I = gsw*V(p2)/vdd*V(yp,outp)
BS1N inn xn I = gsw*V(p1)/vdd*V(inn,xn)
BS2N yn vcm I = gsw*V(p1e)/vdd*V(yn,vcm)
BS3N xn vcm I = gsw*V(p2)/vdd*V(xn,vcm)
BS4N yn outn I = gsw*V(p2)/vdd*V(yn,outn)
XCSP yp xp cap_cmim w={wu} l={wu} m={units} mm_ok=0
XCSN yn xn cap_cmim w={wu} l={wu} m={units} mm_ok=0
CPXP xp vss 1f
CPYP yp vss 1f
CPXN xn vss 1f
CPYN yn vss 1f
.ends
