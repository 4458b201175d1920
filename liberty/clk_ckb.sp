* PYRAC clock-buffer bench for the macro's Liberty (PYRAC architecture, Views and integration,
* Liberty): on the drawn and extracted macro, CLK's falling edge to ckb's rising edge (the edge that
* clocks the encoder's register) and ckb's rise, at each of the seven input transitions of the kit's
* standard-cell tables; then the charge over swing of CLK, RST_N and VIN (their pin capacitances).
* liberty/pyrac_lib.py adds these to the routed encoder's timing model. One run a corner.
*
* CLK, RST_N and VIN come from ideal straight ramps, as a Liberty's driver; thresholds are the kit's
* Liberty's: delays at 50 % of the supply, transitions from 20 % to 80 %. ckb is one node of the
* C-only extraction, so its edge is the same at the clock buffer and at the encoder's clock pin.
* The references come through rsrc (PYRAC specification, Conditions); VIN sits at VSS until its
* ramp, so the code stays 0 and no register output moves while the clock is timed.
* pyrac comes from signoff, extracted from build/gds/pyrac.gds; no cell is included here.
.param vdd=1.2 vddd=1.2 refp=1.05 refn=0.55 rsrc=1000
* the kit's input-transition index (ns, 20 % to 80 %); a straight ramp spans 0 % to 100 % in s/0.6
.param s1=0.0186n s2=0.0966n s3=0.174n s4=0.3294n s5=0.6408n s6=1.263n s7=2.5074n
* CLK rises at 50k ns in 0.5 ns and falls at 50k + 20 ns in s_k/0.6, k = 1..7; the 20 ns of high is
* no evaluation that matters here: the buffer's edge does not depend on the comparators' decision
.param tr=0.5n
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk 0 pwl(0 0
+ 50n 0  {50n + tr} {vdd}  70n {vdd}  {70n + s1/0.6} 0
+ 100n 0 {100n + tr} {vdd} 120n {vdd} {120n + s2/0.6} 0
+ 150n 0 {150n + tr} {vdd} 170n {vdd} {170n + s3/0.6} 0
+ 200n 0 {200n + tr} {vdd} 220n {vdd} {220n + s4/0.6} 0
+ 250n 0 {250n + tr} {vdd} 270n {vdd} {270n + s5/0.6} 0
+ 300n 0 {300n + tr} {vdd} 320n {vdd} {320n + s6/0.6} 0
+ 350n 0 {350n + tr} {vdd} 370n {vdd} {370n + s7/0.6} 0
+ 400n 0 {400n + tr} {vdd} 420n {vdd} {420n + tr} 0)
* RST_N, from the encoder's supply: low at 450 ns, high again at 500 ns, each in 0.5 ns
Vrst rst_n 0 pwl(0 {vddd} 450n {vddd} {450n + tr} 0 500n 0 {500n + tr} {vddd})
* VIN: rail to rail, from VSS to VDDA at 550 ns in 0.5 ns, with the clock low (precharge)
Vin vin 0 pwl(0 0 550n 0 {550n + tr} {vdd})
Xmac vin refp refn clk rst_n d0 d1 d2 d3 vdda vddd 0 pyrac
.save v(clk) v(xmac.ckb) v(rst_n) v(vin) v(vdda) v(vddd) i(vck) i(vrst) i(vin)
* KLU and reltol 1e-3, as the macro bench (design notes, the macro sine's cost); the step is set by
* the edges, and 1 ns bounds it between them
.options klu reltol=1e-3
.tran 1n 650n
.control
run
let vhalf = 0.5*v(vdda)[0]
let v20 = 0.2*v(vdda)[0]
let v80 = 0.8*v(vdda)[0]
* ckb starts high (CLK low), so its k-th rise follows CLK's k-th fall
let k = 1
while k < 8
  meas tran dly when v(clk)=$&vhalf fall=$&k
  meas tran dly2 when v(xmac.ckb)=$&vhalf rise=$&k
  meas tran r20 when v(xmac.ckb)=$&v20 rise=$&k
  meas tran r80 when v(xmac.ckb)=$&v80 rise=$&k
  let d = (dly2 - dly)*1e9
  let r = (r80 - r20)*1e9
  echo "clk_fall_to_ckb_rise_ns_$&k = $&d"
  echo "ckb_rise_transition_ns_$&k = $&r"
  let k = k + 1
end
* pin capacitance: the charge that the ideal source gives over the swing, until the pin has settled
* (the source's current is negative when it drives current into the pin)
meas tran qck_rise integ i(vck) from=399n to=419n
meas tran qck_fall integ i(vck) from=419n to=440n
meas tran qrst_fall integ i(vrst) from=449n to=470n
meas tran qrst_rise integ i(vrst) from=499n to=520n
meas tran qvin_rise integ i(vin) from=549n to=640n
let c = -qck_rise/v(vdda)[0]*1e12
echo "clk_rise_capacitance_pf = $&c"
let c = qck_fall/v(vdda)[0]*1e12
echo "clk_fall_capacitance_pf = $&c"
let c = -qrst_rise/v(vddd)[0]*1e12
echo "rst_n_rise_capacitance_pf = $&c"
let c = qrst_fall/v(vddd)[0]*1e12
echo "rst_n_fall_capacitance_pf = $&c"
let c = -qvin_rise/v(vdda)[0]*1e12
echo "vin_rise_capacitance_pf = $&c"
.endc
.end
