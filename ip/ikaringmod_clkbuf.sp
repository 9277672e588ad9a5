* ikaringmod comparator clock gate and buffer

.subckt ikaringmod_clkbuf vdd vss clk clk_en clk_sa

* gate: clk_b = nand(clk, clk_en)
* clk_en only moves while clk is low, so the gate never cuts a pulse
xgp1 clk_b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgp2 clk_b clk_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgn1 clk_b clk gate_x vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xgn2 gate_x clk_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u

* driver for eight comparators and the clock wire
* a single stage after the gate, since every stage adds about 50 ps at slow
xbp clk_sa clk_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u
xbn clk_sa clk_b vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.765p ad=0.51p ps=6.54u pd=4.36u

.ends
