* PYRAC macro: the core (array and clock buffer, on VDDA) and the encoder (the routed standard cells
* of the stock flow, on VDDD), one VSS. Ports are the macro's pins, in the order of its pin list
* (cells/pyrac.pins); the core's ckb clocks the encoder's register, and each hold latch's t drives
* its therm input.
* Both subcircuits come from signoff's netlists (pyrac_core from cells/pyrac_core.sp over the drawn
* cells; pyrac_encoder from the flow's final netlist, written as SPICE into build/cells by
* flow/encoder_spice.py), so this file includes neither.
.subckt pyrac VIN REFP REFN CLK RST_N D0 D1 D2 D3 VDDA VDDD VSS
Xcore VIN REFP REFN CLK ckb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VDDA VSS pyrac_core
Xenc ckb RST_N t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 D0 D1 D2 D3 VDDD VSS pyrac_encoder
.ends pyrac
