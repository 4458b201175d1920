* PYRAC noise bench: the comparator's input-referred noise, a .noise estimate (PYRAC architecture,
* Model; stretch row). One slice at tap 15. The tap is fed as in the ladder: its own segment from
* tap_lo and an rhigh of the same size to the tap above, so the ladder's Thevenin noise reaches inn
* through Ctap; vin is an ideal source.
* 1. A transient gives the integration time t_int: from ck at vdd/2 until the falling latch node (la,
*    on the vin side) has fallen to vdd/2, at 1 mV overdrive.
* 2. .noise at an integration-phase operating point: ck high, vin = tap, and the bench holds the
*    latch nodes at vdd and the pair's drains 0.1 V below it (as early in the integration, before
*    the latch NMOS conduct) with ideal sources on those inner nets. The pair's drain currents flow
*    into the two drain sources; CCVSs turn them into voltages, and the output is their difference,
*    the input vin. The input-referred density is integrated from 1 kHz to the noise bandwidth
*    1/(2 t_int): noise_mv is its rms. The DC latch point (ck high, nothing held) is no estimate:
*    there the latch holds the pair in triode (design notes).
* 3. A check that poly resistors make noise: the tap's noise density at 10 kHz against
*    4 k T (R_seg || R_up), printed as rhigh_noise_ratio (about 1 when rhigh's noise is modelled).
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} vtap={refn + 15*lsb} dv=1m ckdc=0 hold=0
Vdd vdd 0 {vdd}
Vlo tap_lo 0 {vtap - lsb}
Vhi tap_hi 0 {vtap + lsb}
XRup tap tap_hi 0 rhigh w=3e-6 l=8.47e-6 b=0 m=1
Vin vin 0 dc {vtap + dv} ac 1
* the clock through rsrc and the clock buffer, with the converter's loads on ck and t
Vck clk_s 0 dc {ckdc} pulse({ckdc} {vdd} 100n 1n 1n 100n 1u)
.include slice_in_array.inc
Xdut vin tap_lo tap ck t tb vdd 0 pyrac_slice
* integration-phase hold, switched in by hold = 1 for the .noise (hold = 0: open, 1 Gohm)
Vla xdut.xcmp.la hla {vdd}
Rla hla 0 {1e9*(1 - hold) + 1e-3}
Vlb xdut.xcmp.lb hlb {vdd}
Rlb hlb 0 {1e9*(1 - hold) + 1e-3}
Vxa xdut.xcmp.xa hxa {vdd - 0.1}
Rxa hxa 0 {1e9*(1 - hold) + 1e-3}
Vxb xdut.xcmp.xb hxb {vdd - 0.1}
Rxb hxb 0 {1e9*(1 - hold) + 1e-3}
Hxa ixa 0 Vxa 1e4
Hxb ixb 0 Vxb 1e4
* the simulator's temperature as a node, for the resistor noise check
Btemp temper_c 0 v=temper
.control
* vectors that outlive a plot change are made here, in the constant plot
let fnb = 0
let t_int_ns = 0
let rsum = 0
let kt = 0
let vdd_v = 0
let vhalf = 0
op
let rsum = (v(tap_hi) - v(tap_lo))/abs(i(vlo))
let kt = 1.380649e-23*(273.15 + v(temper_c))
let vdd_v = v(vdd)
tran 0.1n 200n
let vhalf = vdd_v/2
meas tran tck when v(ck)=$&vhalf rise=1
meas tran tla when v(xdut.xcmp.la)=$&vhalf fall=1
let t_int_ns = (tla - tck)*1e9
let fnb = 1e9/(2*t_int_ns)
print t_int_ns
alterparam dv = 0
alterparam ckdc = $&vdd_v
alterparam hold = 1
reset
noise v(ixa, ixb) vin dec 20 1k $&fnb
* ngspice gives integrated noise as an rms voltage (V, not V^2) unless sqrnoise is set
let noise_mv = inoise_total*1e3
print noise_mv
noise v(tap) vin dec 10 1k 100k
* the density is in the spectrum plot, the one before the integrated plot that noise leaves current
setplot previous
let rhigh_noise_ratio = onoise_spectrum[10]^2/(kt*rsum)
print rhigh_noise_ratio
.endc
.end
