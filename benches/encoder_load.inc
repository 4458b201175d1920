* benches/encoder_load.inc: the encoder's load on each t (42 fF) and on ckb (35 fF), for the decks that
* simulate the core without the encoder's transistors (the encoder runs in d_cosim, whose bridges draw
* nothing). `make macro` (scripts/macro_loads.py) checks both against the drawn macro's extraction
* and fails when one of these is smaller (design review MR4).
*
* t: first estimated for the encoder beside the array: 7 cell inputs of 3.4 fF and 100 um of Metal2 at
* 0.18 fF/um, 42 fF. On the drawn macro each t meets its therm pin straight above it and one port
* buffer's input: 3.7 to 15.8 fF beyond the array's own wire (`make macro`, 2026-12-25). 42 fF stays,
* above every one of them.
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
* ckb: the core's wire from the clock buffer up to the encoder, the top's join, and the encoder's clk
* net to the clock tree's first buffer (an sg13g2_buf_2, 2.8 fF of input at most over the kit's three
* Liberty files): 25.9 fF beyond the clock buffer's own wire on the drawn macro's extraction
* (`make macro`, 2026-12-25), taken as 35 fF.
Cckb ckb 0 35f
