ikaringmod comparator offsets, each comparator in a tracking loop

.param cm=0.6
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

* Loop step in mV a clock: 2 mV for 24 clocks reaches 48 mV either way,
* then the step halves every 8 clocks, and the last 12 at 0.125 mV give the
* offset as the mean input.
vstep loop_step 0 pwl(0 0 3.2n 0 3.3n 2 99n 2 99.1n 1 131n 1 131.1n 0.5
+ 163n 0.5 163.1n 0.25 195n 0.25 195.1n 0.125)

* Every input is a ring node as the comparator sees it: a few kohm of
* transmission gate and rppd, and the rest of the node capacitance.
.subckt ring_node src pin
rnode src pin 3k
cnode pin 0 20f
.ends

* One comparator in its loop. d integrates down while q is high and up
* while it is low, so it settles about the input at which the decision
* turns, the comparator's offset. Both pairs of an interpolating
* comparator take the same input.
.subckt offset_loop vdd_sa vdd_ld clk_sa clk_sa_b clk_en step q d params: vdd=1.2 cm=0.6 cloop=1p
cd d 0 {cloop}
rd d 0 1t
bd 0 d i = -v(step) * 1e-3 / 4e-9 * {cloop} * (2 * v(q) / {vdd} - 1)
bp sp 0 v = {cm} + v(d) / 2
bn sn 0 v = {cm} - v(d) / 2
xnp sp p ring_node
xnn sn n ring_node
xsa vdd_sa 0 clk_sa clk_sa_b clk_en p n p n q ikaringmod_sa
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
x4 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q4 d4 offset_loop params: vdd={vdd} cm={cm} cloop={cloop}
x5 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q5 d5 offset_loop params: vdd={vdd} cm={cm} cloop={cloop}
x6 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q6 d6 offset_loop params: vdd={vdd} cm={cm} cloop={cloop}
x7 vdd_sa vdd_ld clk_sa clk_sa_b clk_en loop_step q7 d7 offset_loop params: vdd={vdd} cm={cm} cloop={cloop}

.control
set num_threads=1
save clk_src q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 d4 d5 d6 d7
tran 10p 245n 0 20p
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk_src q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 d4 d5 d6 d7
.endc

.end
