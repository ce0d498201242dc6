* knitphase bench: the charge transfer of charge_transfer.cir with a SINGLE-POLE opamp, for
* knitphase.model.settled (incomplete settling). Ideal elements only (a bench, not a kit circuit).
*
* Opamp: G1 drives n1 with gm * v(x) into R1 || C1 (DC gain A0 = gm R1, unity-gain frequency
* UGB = gm / (2 pi C1)), E2 buffers it to out (v(out) = -A(s) v(x), no load on the pole).
* With the loop factor beta = CF / (CF + CS + CP) the transfer settles as 1 - exp(-t beta 2 pi UGB)
* (A0 >> 1/beta); t counts from the closing of the p2 switches (vt = 0.5 on a 0.1 ns edge
* starting at 10 ns: 10.05 ns). The deck prints err = v(out)/videal - 1 at t = TS1 and TS2.
* Switches of 1 mOhm: with 10 Ohm the 20 Ohm x 2 pF in the loop adds about 40 ps to the time
* constant (measured: 2 % on tau), which the model's single-pole settling does not hold.
* The test reads the values of the .param lines below; change them here only.

.param cs1=1.0p cs2=0.6p cs3=0.4p
.param cf=1.0p cp=0.2p
.param vin=0.2
.param a0=1e5 ugb=500e6 c1=1p
.param t0=10.05n ts1=3n ts2=6n

Vp1 p1 0 PULSE(1 0 9n 0.1n 0.1n 100n 200n)
Vp2 p2 0 PULSE(0 1 10n 0.1n 0.1n 100n 200n)
Vin vin 0 DC {vin}

C1 tp bp {cs1}
C2 tp bp {cs2}
C3 tp bp {cs3}
S1b bp vin p1 0 sw
S2b bp 0   p2 0 sw
S1t tp 0   p1 0 sw
S2t tp x   p2 0 sw

CP  x 0 {cp}
CF  x out {cf}
SR  x out p1 0 sw
G1  n1 0 x 0 {2*3.141592653589793*ugb*c1}
R1  n1 0 {a0/(2*3.141592653589793*ugb*c1)}
Cn1 n1 0 {c1}
E2  out 0 n1 0 1

Bid vid 0 V = {vin*(cs1+cs2+cs3)/cf}

.model sw sw vt=0.5 vh=0 ron=1m roff=1e12
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-20

.control
set num_threads=1
set numdgt=12
tran 1p 17n 0 2p
let err = v(out)/v(vid) - 1
meas tran err1 find err at=13.05n
meas tran err2 find err at=16.05n
echo "RESULT settling"
print err1 err2
quit
.endc
.end
