* benches/slice_in_array.inc: what one slice sees of the converter around it, for the slice benches
* (offset, decision, noise). Its clock comes as in the converter: the bench's source on clk_s through
* rsrc into pyrac_clkbuf (a cell that signoff supplies), and ck carries, besides this slice, the clock
* load of the other fourteen and the ck bus; t and ckb carry the encoder's load. tb drives nothing in
* the converter, so it stays unloaded. Needs .param vdd and rsrc, and the nodes vdd and clk_s.
Rck clk_s clk {rsrc}
Xbuf clk ck ckb vdd 0 pyrac_clkbuf
* the other fourteen slices' clocked gates (tail and four precharge PMOS each): one slice's ck drew
* 13.0 fC on the rising and 15.4 fC on the falling edge at tt, 1.2 V (a transient of the schematic
* slice from an ideal 1 ns clock): 10.8 and 12.8 fF, taken as 13 fF a slice, 14 x 13 fF = 182 fF.
Cck14 ck 0 182f
* the ck bus across the array: 750 um at 0.18 fF/um, 135 fF (an estimate; the drawn array's
* extraction gives 165 fF of wiring on ck over all seventeen slice pitches, this slice's included).
Cwck ck 0 135f
* the encoder's load on t and on ckb, as benches/encoder_load.inc carries them: 42 fF and 35 fF.
Cenc t 0 42f
Cckb ckb 0 35f
