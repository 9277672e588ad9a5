* ikaringmod comparator clock gate and buffer, true and complement

.subckt ikaringmod_clkbuf vdd vss clk clk_en clk_sa clk_sa_b

* gate: gate_b = nand(clk, clk_en)
* clk_en only moves while clk is low, so the gate never cuts a pulse
xgp1 gate_b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgp2 gate_b clk_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgn1 gate_b clk gate_x vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xgn2 gate_x clk_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u

* pass: gate_t = clk while clk_en is high, low otherwise
* A transmission gate stands in for the NAND, so both outputs are one
* inverter from the clock. Its pMOS carries both edges and is sized so that
* the outputs cross mid-supply within 17 ps of each other at every corner.
xen en_b clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenn en_b clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtn clk clk_en gate_t vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtp clk en_b gate_t vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtl gate_t en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drivers for eight comparators and the clock wires
* a single stage after the gate, since every stage adds about 50 ps at slow
* clk_sa_b carries about half the gate load of clk_sa, so half the driver
xbp clk_sa gate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u
xbn clk_sa gate_b vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.765p ad=0.51p ps=6.54u pd=4.36u
xcp clk_sa_b gate_t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xcn clk_sa_b gate_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.255p ps=4.36u pd=2.18u

.ends
