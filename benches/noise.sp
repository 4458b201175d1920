* PYRAC noise bench: the comparator's input-referred noise, a .noise estimate (PYRAC architecture,
* Model; stretch row). One slice at tap 15. The tap is fed as in the ladder: its own segment from
* tap_lo and an rhigh of the same size to the tap above, so the ladder's Thevenin noise reaches inn
* through Ctap; vin is an ideal source.
* 1. A transient gives the integration time t_int: from ck at vdd/2 until the falling latch node (la, on
*    the vin side) has fallen to vdd/2 (the common-mode fall that ends integration), at 1 mV overdrive.
* 2. .noise at ck held high, vin = tap, where the latch rests at its balanced point; the output is
*    the latch's differential node, the input vin. At that point the latch holds the pair's drains
*    within a few mV of its source (the pair in triode), so this overstates the noise of the
*    integration phase, where the pair is saturated: see the pending list. The
*    input-referred density is integrated from 1 kHz to the noise bandwidth 1/(2 t_int):
*    noise_mv is its rms.
* 3. A check that poly resistors make noise: the tap's noise density at 10 kHz against
*    4 k T (R_seg || R_up), printed as rhigh_noise_ratio (about 1 when rhigh's noise is modelled).
.include ../cells/pyrac_slice.sp
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} vtap={refn + 15*lsb} dv=1m ckdc=0
Vdd vdd 0 {vdd}
Vlo tap_lo 0 {vtap - lsb}
Vhi tap_hi 0 {vtap + lsb}
XRup tap tap_hi 0 rhigh w=3e-6 l=8.47e-6 b=0 m=1
Vin vin 0 dc {vtap + dv} ac 1
Vck ck 0 dc {ckdc} pulse({ckdc} {vdd} 100n 1n 1n 100n 1u)
Xdut vin tap_lo tap ck t tb vdd 0 pyrac_slice
* the simulator's temperature as a node, for the resistor noise check
Btemp temper_c 0 v=temper
.control
* vectors that outlive a plot change are made here, in the constant plot
let fnb = 0
let t_int_ns = 0
let rsum = 0
let kt = 0
op
let rsum = (v(tap_hi) - v(tap_lo))/abs(i(vlo))
let kt = 1.380649e-23*(273.15 + v(temper_c))
tran 0.1n 200n
meas tran tck when v(ck)=0.6 rise=1
meas tran tla when v(xdut.xcmp.la)=0.6 fall=1
let t_int_ns = (tla - tck)*1e9
let fnb = 1e9/(2*t_int_ns)
print t_int_ns
alterparam dv = 0
alterparam ckdc = 1.2
reset
noise v(xdut.xcmp.la, xdut.xcmp.lb) vin dec 20 1k $&fnb
let noise_mv = sqrt(inoise_total)*1e3
print noise_mv
noise v(tap) vin dec 10 1k 100k
* the spectrum is in this run's third noise plot (noise1 and noise2 are the comparator's)
let rhigh_noise_ratio = noise3.onoise_spectrum[10]^2/(kt*rsum)
print rhigh_noise_ratio
.endc
.end
