ikaringmod StrongARM study, nMOS and pMOS inputs beside the double-tail, 1 mV at one level

.param level=0.5 dv=1m

vsa vdd_sa 0 {vdd}
vck vdd_ck 0 {vdd}
vld vdd_ld 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
ven clk_en 0 pwl(0 0 3.1n 0 3.2n {vdd})

xck vdd_ck 0 clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf
cwclk clk_sa 0 15f
cwclkb clk_sa_b 0 15f

* output chain of the double-tail from its inverters on
.subckt strongarm_out vdd vss clk_en out_p out_n q
xs1 set_b out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 set_b out_p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr1 reset_b out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 reset_b out_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs3 set set_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xs4 set vdd vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xs5 set set_b set_x vss sg13_lv_nmos w=0.2u l=0.13u as=0.038p ad=0.068p ps=0.58u pd=1.08u
xs6 set_x vdd vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
xr3 reset reset_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr4 reset clk_en vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr5 reset reset_b reset_x vss sg13_lv_nmos w=0.2u l=0.13u as=0.038p ad=0.068p ps=0.58u pd=1.08u
xr6 reset_x clk_en vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
xq1 q_x reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xq2 q q_b q_x vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xq3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq4 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 q_bx set vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
xb2 q_b q q_bx vdd sg13_lv_pmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.78u pd=1.48u
xb3 q_b set vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xb4 q_b q vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends

* the same chain without the inverters, for outputs that fall to decide
.subckt strongarm_out_falling vdd vss clk_en set_b reset_b q
xs3 set set_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xs4 set vdd vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xs5 set set_b set_x vss sg13_lv_nmos w=0.2u l=0.13u as=0.038p ad=0.068p ps=0.58u pd=1.08u
xs6 set_x vdd vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
xr3 reset reset_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr4 reset clk_en vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr5 reset reset_b reset_x vss sg13_lv_nmos w=0.2u l=0.13u as=0.038p ad=0.068p ps=0.58u pd=1.08u
xr6 reset_x clk_en vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
xq1 q_x reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xq2 q q_b q_x vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xq3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq4 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 q_bx set vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
xb2 q_b q q_bx vdd sg13_lv_pmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.78u pd=1.48u
xb3 q_b set vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xb4 q_b q vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends

* nMOS-input StrongARM
* 0.9 um a pin, the nMOS and pMOS pair width each pin of the double-tail
* drives; tail at half the pairs and latch as in the double-tail
.subckt strongarm_n vdd vss clk_sa clk_en inp1 inn1 inp2 inn2 q
xt tail clk_sa vss vss sg13_lv_nmos w=1.8u l=0.13u
x1p node_p inp1 tail vss sg13_lv_nmos w=0.9u l=0.13u
x2p node_p inp2 tail vss sg13_lv_nmos w=0.9u l=0.13u
x1n node_n inn1 tail vss sg13_lv_nmos w=0.9u l=0.13u
x2n node_n inn2 tail vss sg13_lv_nmos w=0.9u l=0.13u
xlnp out_n out_p node_p vss sg13_lv_nmos w=0.5u l=0.13u
xlnn out_p out_n node_n vss sg13_lv_nmos w=0.5u l=0.13u
xlpp out_n out_p vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xlpn out_p out_n vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xr1 out_p clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr2 out_n clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr3 node_p clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr4 node_n clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* out_n falls when inp is higher
xo vdd vss clk_en out_n out_p q strongarm_out_falling
.ends

* pMOS-input StrongARM
.subckt strongarm_p vdd vss clk_sa_b clk_en inp1 inn1 inp2 inn2 q
xt tail clk_sa_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u
x1p node_p inp1 tail vdd sg13_lv_pmos w=0.9u l=0.13u
x2p node_p inp2 tail vdd sg13_lv_pmos w=0.9u l=0.13u
x1n node_n inn1 tail vdd sg13_lv_pmos w=0.9u l=0.13u
x2n node_n inn2 tail vdd sg13_lv_pmos w=0.9u l=0.13u
xlpp out_n out_p node_p vdd sg13_lv_pmos w=0.7u l=0.13u
xlpn out_p out_n node_n vdd sg13_lv_pmos w=0.7u l=0.13u
xlnp out_n out_p vss vss sg13_lv_nmos w=0.35u l=0.13u
xlnn out_p out_n vss vss sg13_lv_nmos w=0.35u l=0.13u
xr1 out_p clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xr2 out_n clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xr3 node_p clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xr4 node_n clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u
* out_p rises when inp is higher, since the inn side conducts more
xo vdd vss clk_en out_p out_n q strongarm_out
.ends

* 1 mV with signs + - - + + - - +, so every sign follows every decision
vsgn sgn 0 pwl(0 1 7.35n 1 7.45n -1 15.35n -1 15.45n 1 23.35n 1 23.45n -1
+ 31.35n -1 31.45n 1)
bp sp 0 v = level + v(sgn)*dv/2
bn sn 0 v = level - v(sgn)*dv/2
bd d 0 v = v(sp) - v(sn)
bl l 0 v = (v(sp) + v(sn))/2

.subckt ring_node src pin
rnode src pin 3k
cnode pin 0 20f
.ends

* each comparator on its own ring nodes, pairs tied as at a stage edge
xnpa sp pa ring_node
xnna sn na ring_node
xnpb sp pb ring_node
xnnb sn nb ring_node
xnpc sp pc ring_node
xnnc sn nc ring_node
xdt vdd_sa 0 clk_sa clk_sa_b clk_en pa na q_dt ikaringmod_sa_edge
xsn vdd_sa 0 clk_sa clk_en pb nb pb nb q_sn strongarm_n
xsp vdd_sa 0 clk_sa_b clk_en pc nc pc nc q_sp strongarm_p

xl0 y0 q_dt vdd_ld 0 sg13g2_buf_1
xl1 y1 q_sn vdd_ld 0 sg13g2_buf_1
xl2 y2 q_sp vdd_ld 0 sg13g2_buf_1
cw0 q_dt 0 5f
cw1 q_sn 0 5f
cw2 q_sp 0 5f

.control
set num_threads=1
save clk_src clk_en q_dt q_sn q_sp d l
tran 2p 40n 0 10p
set wr_singlescale
set wr_vecnames
wrdata strongarm.txt clk_src clk_en q_dt q_sn q_sp d l
.endc

.end
