** ota_ideal: the ideal equivalent of the core OTA, for the benches' floor runs only (never signed off).
** Same pins as blocks/ota/xschem/ota.sym, and the internal nodes the benches probe (cmfb, vbp).
** Per side a Norton transconductor: the current gm (v(inp) - v(inn))/2 into outp and out of outn,
** an output conductance gm/a0 from each output to vcm (differential gain a0, one pole at
** gm/(a0 2 pi C_load)), and an ideal common-mode loop: a conductance gcm from each output's common
** mode to vcm ((v(outp) + v(outn))/2 - v(vcm) pulls both outputs back with gcm), so the output common
** mode sits at vcm to 1/gcm; no input capacitance, no offset, no mismatch, no noise (every element is
** a controlled source: noiseless), no slewing, no supply current but the bias pin's (ibias to vss
** through 10 kOhm of controlled conductance). The clocks are not read (no CMFB switching).
** vbp: mid-rail (a VCVS on vdd), cmfb: a 10 fF node the benches' DC servo sets.
** What a bench reports for this cell is the bench's own floor (knitphase.cace_run --source ideal).
.subckt ota inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss
.param gm=0.125 a0=1e5 gcm=1
* differential transconductance: gm vid / 2 into outp, out of outn (G n+ n- : current from n+ to n- inside)
Gdp vss outp inp inn {gm/2}
Gdn outn vss inp inn {gm/2}
* output conductance gm/a0 to vcm per side
Gop outp vcm outp vcm {gm/a0}
Gon outn vcm outn vcm {gm/a0}
* ideal common-mode loop: gcm ((v(outp)+v(outn))/2 - v(vcm)) out of each output
Gcpp outp vcm outp vcm {gcm/2}
Gcpn outp vcm outn vcm {gcm/2}
Gcnp outn vcm outp vcm {gcm/2}
Gcnn outn vcm outn vcm {gcm/2}
* bias pin: 10 kOhm of controlled conductance to vss
Gbias ibias vss ibias vss 1e-4
* internal nodes the benches probe
Evbp vbp vss vdd vss 0.5
Ccmfb cmfb vss 10f
.ends
