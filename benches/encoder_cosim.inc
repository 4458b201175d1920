* benches/encoder_cosim.inc: the encoder (rtl/pyrac_encoder.sv) in d_cosim, for transistor-level decks
* Needs .param vdd, the deck nodes ckb, rst_n and t1..t15 (0 .. vdd), and build/rtl/pyrac_encoder.vvp
* (make rtl). $ROOT is the project root: signoff replaces it; hand runs replace it themselves. The
* encoder's load on t1..t15 is benches/encoder_load.inc, which each deck includes itself.
*
* Bridges switch at vdd/2. adc_bridge, d_cosim and dac_bridge keep XSPICE's default 1 ns delays and
* the dac_bridge ramps in 1 ns: in tests/cases/encoder_cosim.sp d3..d0 reach their level 3.5 ns after
* ckb crosses vdd/2, small beside the 900 ns before t can change. The bridges are ideal and draw
* nothing from the bench's supplies; the encoder's power comes from the flow.

.model pyrac_enc_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pyrac_enc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model pyrac_enc     d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/pyrac_encoder.vvp"]

* d_cosim's vectors, most significant first: in {ckb, rst_n, t15 .. t1}, out code[3:0]
aenc_in  [ckb rst_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+        [enc_ckb enc_rst_n enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+         enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1] pyrac_enc_in
aenc     [enc_ckb enc_rst_n enc_t15 enc_t14 enc_t13 enc_t12 enc_t11 enc_t10 enc_t9
+         enc_t8 enc_t7 enc_t6 enc_t5 enc_t4 enc_t3 enc_t2 enc_t1]
+        [enc_d3 enc_d2 enc_d1 enc_d0] pyrac_enc
aenc_out [enc_d3 enc_d2 enc_d1 enc_d0] [d3 d2 d1 d0] pyrac_enc_out
