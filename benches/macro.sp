* PYRAC macro bench: the 64-sample sine near Nyquist through the drawn and extracted macro (pyrac:
* the core's transistors on VDDA, the encoder's routed standard cells on VDDD), codes read at its pins
* D3..D0 (PYRAC architecture, Measurement definitions, SNDR; Macro). fin = 31/64 MHz, amplitude
* (refp - refn)/2 about (refp + refn)/2, phase pi/64 rad = 0.0490874 (pyrac.measure.SNDR_PHASE).
* The post script also reads the hold latches' t1..t15 (the macro's inner nets, labelled in its top
* cell) and counts the samples whose code differs from pyrac.encoder's code of that thermometer (the
* routed netlist against the encoder's model); it measures ckb's rising edge and its lead over ck's
* falling edge on the extraction (design review MR4) and the encoder's power from VDDD.
* pyrac comes from signoff, extracted from build/gds/pyrac.gds; no cell is included here.
.param vdd=1.2 vddd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param t0=5u tper=1u nsamp=64 fin={31/64/tper} phase=0.04908738521234052
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* references, input and clock from the bench through rsrc each (PYRAC specification, Conditions)
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk_s 0 pulse(0 {vdd} {t0} 1n 1n 100n {tper})
Rck clk_s clk {rsrc}
* the MCU's reset, released 4 us before the first clock, from the encoder's supply
Vrst rst_n 0 pwl(0 0 1u 0 1.001u {vddd})
Bin vin_s 0 v = {(refp+refn)/2} + {(refp-refn)/2} * sin(2*pi*{fin}*(time - {t0}) + {phase})
Rin vin_s vin {rsrc}
Xmac vin refp refn clk rst_n d0 d1 d2 d3 vdda vddd 0 pyrac
* the MCU's register inputs on D3..D0: 20 fF each, the load of the encoder's SDC (set_load)
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
.save v(vin) v(clk) v(d0) v(d1) v(d2) v(d3) i(vdda) i(vddd)
+ v(xmac.t1) v(xmac.t2) v(xmac.t3) v(xmac.t4) v(xmac.t5) v(xmac.t6) v(xmac.t7) v(xmac.t8)
+ v(xmac.t9) v(xmac.t10) v(xmac.t11) v(xmac.t12) v(xmac.t13) v(xmac.t14) v(xmac.t15)
+ v(xmac.ckb) v(xmac.xcore_ck)
* KLU and reltol 1e-3 over the configuration's Sparse 1.3 and 1e-4 (design notes, the macro
* sine's cost)
.options klu reltol=1e-3
* Vbp is no part of the circuit: its corners put time points 10 ns and 2 ns before each rising clock
* edge, as in the ramp bench, so that no long step runs into the edge.
Vbp bp 0 pulse(0 1 {t0 - 10n} 8n 1n 10n {tper})
Rbp bp 0 1k
.tran 20n {t0 + nsamp*tper + 0.5u}
.control
run
write macro.raw
.endc
.end
