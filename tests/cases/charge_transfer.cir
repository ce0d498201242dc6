* knitphase bench: ONE switched-capacitor charge transfer with a finite-gain opamp.
* Ideal elements only (a bench for knitphase.model.transfer_gain, not a kit circuit).
*
* Topology: parasitic-insensitive NON-INVERTING transfer.
*   phase 1 (p1): bottom plate (bp) -> VIN, top plate (tp) -> 0, feedback cap CF shorted (reset).
*   phase 2 (p2): bottom plate -> 0, top plate -> summing node x; CF integrates.
* Opamp: VCVS out = -A0 * v(x) (+ input at 0 V). CP = parasitic, summing node to ground.
* Charge at {x, tp} is conserved from the end of p1 (-CS*VIN on tp, 0 on CF and CP) to p2:
*   CS*vx + CP*vx + CF*(vx - out) = -CS*VIN,  vx = -out/A0
*   => out = +(CS/CF)*VIN / (1 + (1 + (CS+CP)/CF)/A0)     (ideal output +CS/CF*VIN = +0.4 V)
* The deck prints err = v(out)/videal - 1 at the end of p2 for A0 = 100, 1000 and 1e9 (floor).
* The test reads the values of the .param lines below; change them here only.

.param cs1=1.0p cs2=0.6p cs3=0.4p
.param cf=1.0p cp=0.2p
.param vin=0.2
.param a0=1000

* clocks: p1 high 0..9 ns, p2 high from 10.1 ns; the run stops, and is read, at 29 ns (in p2)
Vp1 p1 0 PULSE(1 0 9n 0.1n 0.1n 100n 200n)
Vp2 p2 0 PULSE(0 1 10n 0.1n 0.1n 100n 200n)
Vin vin 0 DC {vin}

* input branch: three caps in parallel, CS = cs1+cs2+cs3, sharing the two plate switches pairs
C1 tp bp {cs1}
C2 tp bp {cs2}
C3 tp bp {cs3}
S1b bp vin p1 0 sw
S2b bp 0   p2 0 sw
S1t tp 0   p1 0 sw
S2t tp x   p2 0 sw

* summing node, parasitic, feedback cap and its reset switch, opamp
CP  x 0 {cp}
CF  x out {cf}
SR  x out p1 0 sw
E1  out 0 0 x {a0}

* ideal output, for the error (computed by the simulator from the same params)
Bid vid 0 V = {vin*(cs1+cs2+cs3)/cf}

.model sw sw vt=0.5 vh=0 ron=10 roff=1e12
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-20

.control
set num_threads=1
set numdgt=12
foreach a 100 1000 1e9
  alterparam a0=$a
  reset
  tran 5p 29n
  * read the last point (t = 29 ns, end of p2). Not "meas": it keeps only 7 digits.
  let err = v(out)/v(vid) - 1
  let err_end = err[length(err) - 1]
  let t_end = time[length(time) - 1]
  let vout_end = v(out)[length(time) - 1]
  echo "RESULT a0 $a"
  print t_end vout_end err_end
end
quit
.endc
.end
