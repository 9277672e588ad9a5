ikaringmod comparator offsets, each comparator in a tracking loop

* mean common mode, and how far the interpolating comparators' first pair
* sits above their second
.param cm=0.6 apart=0.15
* capacitance of each loop's integrating node
.param cloop=1p

* supplies
vsa vdd_sa 0 {vdd}
vck vdd_ck 0 {vdd}
vld vdd_ld 0 {vdd}

* clock through the source impedance
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
ven clk_en 0 pwl(0 0 3.1n 0 3.2n {vdd})

xck vdd_ck 0 clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf
cwclk clk_sa 0 15f
cwclkb clk_sa_b 0 15f

* Loop step in mV a clock: 8 mV for 28 clocks reaches 224 mV either way,
* then the step halves every 8 clocks, and the last 12 at 0.125 mV give the
* offset as the mean input.
vstep loop_step 0 pwl(0 0 3.2n 0 3.3n 8 115n 8 115.1n 4 147n 4 147.1n 2
+ 179n 2 179.1n 1 211n 1 211.1n 0.5 243n 0.5 243.1n 0.25 275n 0.25 275.1n 0.125)

* Every input is a ring node as the comparator sees it: a few kohm of
* transmission gate and rppd, and the rest of the node capacitance.
.subckt ring_node src pin
rnode src pin 3k
cnode pin 0 20f
.ends

* One comparator in its loop. d integrates down while q is high and up
* while it is low, so it settles about the input at which the decision
* turns, the comparator's offset. An interpolating comparator decides on
* (inp1 - inn1) + (inp2 - inn2), so each pair takes half of d about its own
* common mode and the loop settles on the summed difference.
.subckt offset_loop vdd_sa vdd_ld clk_sa clk_sa_b clk_en step q d params: vdd=1.2 cm=0.6 apart=0.15 cloop=1p
cd d 0 {cloop}
rd d 0 1t
bd 0 d i = -v(step) * 1e-3 / 4e-9 * {cloop} * (2 * v(q) / {vdd} - 1)
bp1 sp1 0 v = {cm + apart / 2} + v(d) / 4
bn1 sn1 0 v = {cm + apart / 2} - v(d) / 4
bp2 sp2 0 v = {cm - apart / 2} + v(d) / 4
bn2 sn2 0 v = {cm - apart / 2} - v(d) / 4
xnp1 sp1 p1 ring_node
xnn1 sn1 n1 ring_node
xnp2 sp2 p2 ring_node
xnn2 sn2 n2 ring_node
xsa vdd_sa 0 clk_sa clk_sa_b clk_en p1 n1 p2 n2 q ikaringmod_sa
* the logic's input: the kit buffer and the wire to it
xl y q vdd_ld 0 sg13g2_buf_1
cw q 0 5f
.ends

* the same loop round a stage-edge comparator, whose pins are single
.subckt offset_loop_edge vdd_sa vdd_ld clk_sa clk_sa_b clk_en step q d params: vdd=1.2 cm=0.6 cloop=1p
cd d 0 {cloop}
rd d 0 1t
bd 0 d i = -v(step) * 1e-3 / 4e-9 * {cloop} * (2 * v(q) / {vdd} - 1)
bp sp 0 v = {cm} + v(d) / 2
bn sn 0 v = {cm} - v(d) / 2
xnp sp p ring_node
xnn sn n ring_node
xsa vdd_sa 0 clk_sa clk_sa_b clk_en p n q ikaringmod_sa_edge
* the logic's input: the kit buffer and the wire to it
xl y q vdd_ld 0 sg13g2_buf_1
cw q 0 5f
.ends


x0 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q0 d0 offset_loop_edge params: vdd={vdd} cm={cm} cloop={cloop}
x1 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q1 d1 offset_loop_edge params: vdd={vdd} cm={cm} cloop={cloop}
x2 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q2 d2 offset_loop_edge params: vdd={vdd} cm={cm} cloop={cloop}
x3 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q3 d3 offset_loop_edge params: vdd={vdd} cm={cm} cloop={cloop}
x4 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q4 d4 offset_loop params: vdd={vdd} cm={cm} apart={apart} cloop={cloop}
x5 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q5 d5 offset_loop params: vdd={vdd} cm={cm} apart={apart} cloop={cloop}
x6 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q6 d6 offset_loop params: vdd={vdd} cm={cm} apart={apart} cloop={cloop}
x7 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q7 d7 offset_loop params: vdd={vdd} cm={cm} apart={apart} cloop={cloop}

.control
set num_threads=1
* the sources of each pin, and the latch outputs for decisions that never came
save clk_src clk_sa loop_step q0 q1 q2 q3 q4 q5 q6 q7
save x0.sp x0.sn x1.sp x1.sn x2.sp x2.sn x3.sp x3.sn
save x4.sp1 x4.sn1 x4.sp2 x4.sn2 x5.sp1 x5.sn1 x5.sp2 x5.sn2 x6.sp1 x6.sn1 x6.sp2 x6.sn2 x7.sp1 x7.sn1 x7.sp2 x7.sn2
save x0.xsa.out_p x0.xsa.out_n x1.xsa.out_p x1.xsa.out_n x2.xsa.out_p x2.xsa.out_n x3.xsa.out_p x3.xsa.out_n x4.xsa.out_p x4.xsa.out_n x5.xsa.out_p x5.xsa.out_n x6.xsa.out_p x6.xsa.out_n x7.xsa.out_p x7.xsa.out_n
tran 10p 325n 0 20p
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk_src clk_sa loop_step q0 q1 q2 q3 q4 q5 q6 q7 x0.sp x0.sn x1.sp x1.sn x2.sp x2.sn x3.sp x3.sn x4.sp1 x4.sn1 x4.sp2 x4.sn2 x5.sp1 x5.sn1 x5.sp2 x5.sn2 x6.sp1 x6.sn1 x6.sp2 x6.sn2 x7.sp1 x7.sn1 x7.sp2 x7.sn2 x0.xsa.out_p x0.xsa.out_n x1.xsa.out_p x1.xsa.out_n x2.xsa.out_p x2.xsa.out_n x3.xsa.out_p x3.xsa.out_n x4.xsa.out_p x4.xsa.out_n x5.xsa.out_p x5.xsa.out_n x6.xsa.out_p x6.xsa.out_n x7.xsa.out_p x7.xsa.out_n
.endc

.end
