* benches/encoder_cosim.inc: the PYRAC encoder (rtl/pyrac_encoder.sv) in a
* transistor-level bench, run by ngspice's d_cosim in Icarus Verilog through
* the one-vector wrapper rtl/pyrac_encoder_cosim.sv (PYRAC architecture,
* Blocks and ports).
*
* Takes   ckb t1 .. t15   analog, 0 .. vdd (ckb: the clock buffer's output)
* Gives   d0 d1 d2 d3     analog, 0 or vdd (d0 the LSB)
*         enc_d0 .. enc_d3  the same code bits as digital nodes, to print
*                           with eprint or eprvcd
* Needs   .param vdd in the deck, and build/rtl/pyrac_encoder.vvp
*         (make rtl, rule in rtl/rtl.mk). $ROOT is the project root: the
*         sign-off tool replaces it; hand runs replace it themselves.
*
* Bridges switch at vdd/2. adc_bridge, d_cosim and dac_bridge keep XSPICE's
* default 1 ns delays and the dac_bridge ramps in 1 ns: in
* tests/cases/encoder_cosim.sp d3..d0 reach their level 3.5 ns after ckb
* crosses vdd/2, small beside the 900 ns before t can change (PYRAC
* architecture, Timing). The register has no reset: until the first ckb edge
* d3..d0 read 0, d_cosim's starting output. The bridges are ideal and draw
* nothing from the bench's supplies; the encoder's power comes from the flow.
*
* The encoder's load on each t, which the bridges don't draw: its gate inputs and the wire from the
* array's top edge. A generic mapping of rtl/pyrac_encoder.sv on sg13g2_stdcell (yosys synth and abc
* with the typical Liberty) gives each therm[k] 2 to 7 cell inputs; the Liberty's inputs of those
* cells (a21o, a21oi, o21ai, nand2, or2) are 2.6 to 3.4 fF at 1.2 V, 25 C. Taken: 7 x 3.4 fF = 24 fF,
* plus 100 um of Metal2 at 0.18 fF/um to the encoder beside the array, 18 fF: 42 fF on every t.

.model pyrac_enc_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pyrac_enc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model pyrac_enc     d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/pyrac_encoder.vvp"]

* d_cosim's vectors, most significant first: in {ckb, t15 .. t1}, out code[3:0]
aenc_in  [ckb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+        [enc_ckb enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+         enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1] pyrac_enc_in
aenc     [enc_ckb enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+         enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1]
+        [enc_d3 enc_d2 enc_d1 enc_d0] pyrac_enc
aenc_out [enc_d3 enc_d2 enc_d1 enc_d0] [d3 d2 d1 d0] pyrac_enc_out
Cenc1 t1 0 42f
Cenc2 t2 0 42f
Cenc3 t3 0 42f
Cenc4 t4 0 42f
Cenc5 t5 0 42f
Cenc6 t6 0 42f
Cenc7 t7 0 42f
Cenc8 t8 0 42f
Cenc9 t9 0 42f
Cenc10 t10 0 42f
Cenc11 t11 0 42f
Cenc12 t12 0 42f
Cenc13 t13 0 42f
Cenc14 t14 0 42f
Cenc15 t15 0 42f
