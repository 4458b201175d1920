* benches/encoder_load.inc: the encoder's input load on each t, 42 fF
* Its gate inputs and the wire from the array's top edge, which the d_cosim bridges don't draw. A
* generic mapping of rtl/pyrac_encoder.sv on sg13g2_stdcell (yosys synth and abc with the typical
* Liberty) gives each therm[k] 2 to 7 cell inputs; the Liberty's inputs of those cells (a21o, a21oi,
* o21ai, nand2, or2) are 2.6 to 3.4 fF at 1.2 V, 25 C. Taken: 7 x 3.4 fF = 24 fF, plus 100 um of
* Metal2 at 0.18 fF/um to the encoder beside the array, 18 fF.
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
