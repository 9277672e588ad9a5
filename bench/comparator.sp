ikaringmod comparator decisions, one clock buffer driving eight comparators

.param dv=1m step={(vdd-0.6)/6}
.param lv0={0.40*vdd} lv1={0.49*vdd} lv2={0.58*vdd} lv3={0.67*vdd}

* supplies, one per group for the power figures
vsa vdd_sa 0 {vdd}
vck vdd_ck 0 {vdd}
vld vdd_ld 0 {vdd}

* clock through the source impedance, clk_en moved just after falling edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
ven clk_en 0 pwl(0 0 3.1n 0 3.2n {vdd} 179.1n {vdd} 179.2n 0 187.1n 0 187.2n {vdd})

xck vdd_ck 0 clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf
cwclk clk_sa 0 15f
cwclkb clk_sa_b 0 15f

* Input program, 1 mV about eleven levels from 0.1 V to vdd - 0.1 V. Each
* level holds for four cycles with signs + - - +, so every sign follows
* every previous decision. Cycles 45 and 46 are cleared and 47 to 50 repeat
* mid-supply. Values change 0.3 ns after a falling edge.
vcm cm 0 pwl(0 {0.3+3*step}
+ 3.35n {0.3+3*step} 3.45n 0.1
+ 19.35n 0.1 19.45n 0.2
+ 35.35n 0.2 35.45n 0.3
+ 51.35n 0.3 51.45n {0.3+step}
+ 67.35n {0.3+step} 67.45n {0.3+2*step}
+ 83.35n {0.3+2*step} 83.45n {0.3+3*step}
+ 99.35n {0.3+3*step} 99.45n {0.3+4*step}
+ 115.35n {0.3+4*step} 115.45n {0.3+5*step}
+ 131.35n {0.3+5*step} 131.45n {vdd-0.3}
+ 147.35n {vdd-0.3} 147.45n {vdd-0.2}
+ 163.35n {vdd-0.2} 163.45n {vdd-0.1}
+ 179.35n {vdd-0.1} 179.45n {0.3+3*step})
vsgn sgn 0 pwl(0 1 7.35n 1 7.45n -1 15.35n -1 15.45n 1 23.35n 1 23.45n -1
+ 31.35n -1 31.45n 1 39.35n 1 39.45n -1 47.35n -1 47.45n 1 55.35n 1 55.45n -1
+ 63.35n -1 63.45n 1 71.35n 1 71.45n -1 79.35n -1 79.45n 1 87.35n 1 87.45n -1
+ 95.35n -1 95.45n 1 103.35n 1 103.45n -1 111.35n -1 111.45n 1 119.35n 1 119.45n -1
+ 127.35n -1 127.45n 1 135.35n 1 135.45n -1 143.35n -1 143.45n 1 151.35n 1 151.45n -1
+ 159.35n -1 159.45n 1 167.35n 1 167.45n -1 175.35n -1 175.45n 1 191.35n 1 191.45n -1
+ 199.35n -1 199.45n 1 203.35n 1 203.45n -1 211.35n -1 211.45n 1 227.35n 1 227.45n -1
+ 243.35n -1 243.45n 1 259.35n 1 259.45n -1)

* Large-input program from 205 ns, sixteen cycles at the crossing levels.
* A cycle of +-0.3 V (rails from 237 ns, inputs at vdd and vss) precedes
* each 1 mV cycle, with every pairing of the two signs.
vphase phase 0 pwl(0 0 203.35n 0 203.45n 1)
vrail rail 0 pwl(0 0 235.35n 0 235.45n 1)
vbig big 0 pwl(0 0 203.35n 0 203.45n 1 207.35n 1 207.45n 0 211.35n 0 211.45n -1
+ 215.35n -1 215.45n 0 219.35n 0 219.45n 1 223.35n 1 223.45n 0 227.35n 0 227.45n -1
+ 231.35n -1 231.45n 0 235.35n 0 235.45n 1 239.35n 1 239.45n 0 243.35n 0 243.45n -1
+ 247.35n -1 247.45n 0 251.35n 0 251.45n 1 255.35n 1 255.45n 0 259.35n 0 259.45n -1
+ 263.35n -1 263.45n 0)
bdn dn 0 v = v(big)*0.3 + (1 - abs(v(big)))*v(sgn)*dv
.func late() {v(phase) > 0.5}
.func railed() {v(phase) > 0.5 && v(rail) > 0.5}
.func top() {v(big) > 0 ? vdd : 0}
.func bottom() {v(big) > 0 ? 0 : vdd}

* Every input is a ring node as the comparator sees it: a few kohm of
* transmission gate and rppd, and the rest of the node capacitance.
.subckt ring_node src pin
rnode src pin 3k
cnode pin 0 20f
.ends

* stage-edge use, pairs tied: 0 and 1 on the level, 2 and 3 half a step
* above it, 1 and 3 with the sign reversed; from 205 ns each on its own
* crossing level
bp0 sp0 0 v = railed() ? top() : (late() ? lv0 + v(dn)/2 : v(cm) + v(sgn)*dv/2)
bn0 sn0 0 v = railed() ? bottom() : (late() ? lv0 - v(dn)/2 : v(cm) - v(sgn)*dv/2)
bp1 sp1 0 v = railed() ? bottom() : (late() ? lv1 - v(dn)/2 : v(cm) - v(sgn)*dv/2)
bn1 sn1 0 v = railed() ? top() : (late() ? lv1 + v(dn)/2 : v(cm) + v(sgn)*dv/2)
bp2 sp2 0 v = railed() ? top() : (late() ? lv2 + v(dn)/2 : v(cm) + step/2 + v(sgn)*dv/2)
bn2 sn2 0 v = railed() ? bottom() : (late() ? lv2 - v(dn)/2 : v(cm) + step/2 - v(sgn)*dv/2)
bp3 sp3 0 v = railed() ? bottom() : (late() ? lv3 - v(dn)/2 : v(cm) + step/2 - v(sgn)*dv/2)
bn3 sn3 0 v = railed() ? top() : (late() ? lv3 + v(dn)/2 : v(cm) + step/2 + v(sgn)*dv/2)
xnp0 sp0 p0 ring_node
xnn0 sn0 n0 ring_node
xnp1 sp1 p1 ring_node
xnn1 sn1 n1 ring_node
xnp2 sp2 p2 ring_node
xnn2 sn2 n2 ring_node
xnp3 sp3 p3 ring_node
xnn3 sn3 n3 ring_node
x0 vdd_sa 0 clk_sa clk_sa_b clk_en p0 n0 q0 ikaringmod_sa_edge
x1 vdd_sa 0 clk_sa clk_sa_b clk_en p1 n1 q1 ikaringmod_sa_edge
x2 vdd_sa 0 clk_sa clk_sa_b clk_en p2 n2 q2 ikaringmod_sa_edge
x3 vdd_sa 0 clk_sa clk_sa_b clk_en p3 n3 q3 ikaringmod_sa_edge

* Interpolating use. Each pair sits s either side of the level, opposite
* to the other, and the 1 mV rides on one pair: s = 0.1, 0.2, 0.3 and
* 0.45 V, clipped at the rails, with the 1 mV on pair 2 in 5 and 7. From
* 205 ns the pairs' common modes lie 0.1 to 0.2 V apart about each crossing
* level, pair 1 higher in 4 and 6, and s is zero. With s of 0.1 V or more the
* pairs' transconductances differ enough to shift the threshold by more
* than 1 mV, which moves the decision phase rather than making an error.
.func half(s) {min(s, min(v(cm), vdd - v(cm)) - dv)}
bp4a sp4a 0 v = railed() ? top() : (late() ? lv0 + 0.05 + v(dn)/2 : v(cm) + half(0.1) + v(sgn)*dv/2)
bn4a sn4a 0 v = railed() ? bottom() : (late() ? lv0 + 0.05 - v(dn)/2 : v(cm) - half(0.1) - v(sgn)*dv/2)
bp4b sp4b 0 v = railed() ? top() : (late() ? lv0 - 0.05 : v(cm) - half(0.1))
bn4b sn4b 0 v = railed() ? bottom() : (late() ? lv0 - 0.05 : v(cm) + half(0.1))
bp5a sp5a 0 v = railed() ? top() : (late() ? lv1 - 0.1 : v(cm) - half(0.2))
bn5a sn5a 0 v = railed() ? bottom() : (late() ? lv1 - 0.1 : v(cm) + half(0.2))
bp5b sp5b 0 v = railed() ? top() : (late() ? lv1 + 0.1 + v(dn)/2 : v(cm) + half(0.2) + v(sgn)*dv/2)
bn5b sn5b 0 v = railed() ? bottom() : (late() ? lv1 + 0.1 - v(dn)/2 : v(cm) - half(0.2) - v(sgn)*dv/2)
bp6a sp6a 0 v = railed() ? top() : (late() ? lv2 + 0.1 + v(dn)/2 : v(cm) + half(0.3) + v(sgn)*dv/2)
bn6a sn6a 0 v = railed() ? bottom() : (late() ? lv2 + 0.1 - v(dn)/2 : v(cm) - half(0.3) - v(sgn)*dv/2)
bp6b sp6b 0 v = railed() ? top() : (late() ? lv2 - 0.1 : v(cm) - half(0.3))
bn6b sn6b 0 v = railed() ? bottom() : (late() ? lv2 - 0.1 : v(cm) + half(0.3))
bp7a sp7a 0 v = railed() ? top() : (late() ? lv3 - 0.075 : v(cm) - half(0.45))
bn7a sn7a 0 v = railed() ? bottom() : (late() ? lv3 - 0.075 : v(cm) + half(0.45))
bp7b sp7b 0 v = railed() ? top() : (late() ? lv3 + 0.075 + v(dn)/2 : v(cm) + half(0.45) + v(sgn)*dv/2)
bn7b sn7b 0 v = railed() ? bottom() : (late() ? lv3 + 0.075 - v(dn)/2 : v(cm) - half(0.45) - v(sgn)*dv/2)
xnp4a sp4a p4a_node ring_node
xnn4a sn4a n4a ring_node
xnp4b sp4b p4b ring_node
xnn4b sn4b n4b ring_node
xnp5a sp5a p5a ring_node
xnn5a sn5a n5a ring_node
xnp5b sp5b p5b ring_node
xnn5b sn5b n5b ring_node
xnp6a sp6a p6a ring_node
xnn6a sn6a n6a ring_node
xnp6b sp6b p6b ring_node
xnn6b sn6b n6b ring_node
xnp7a sp7a p7a ring_node
xnn7a sn7a n7a ring_node
xnp7b sp7b p7b ring_node
xnn7b sn7b n7b ring_node
* ac probe on one gate pair for the input capacitance
vcin p4a_node p4a dc 0 ac 1
x4 vdd_sa 0 clk_sa clk_sa_b clk_en p4a n4a p4b n4b q4 ikaringmod_sa
x5 vdd_sa 0 clk_sa clk_sa_b clk_en p5a n5a p5b n5b q5 ikaringmod_sa
x6 vdd_sa 0 clk_sa clk_sa_b clk_en p6a n6a p6b n6b q6 ikaringmod_sa
x7 vdd_sa 0 clk_sa clk_sa_b clk_en p7a n7a p7b n7b q7 ikaringmod_sa

* applied input, summed difference and mean level of each comparator
bd0 d0 0 v = v(sp0) - v(sn0)
bd1 d1 0 v = v(sp1) - v(sn1)
bd2 d2 0 v = v(sp2) - v(sn2)
bd3 d3 0 v = v(sp3) - v(sn3)
bd4 d4 0 v = v(sp4a) - v(sn4a) + v(sp4b) - v(sn4b)
bd5 d5 0 v = v(sp5a) - v(sn5a) + v(sp5b) - v(sn5b)
bd6 d6 0 v = v(sp6a) - v(sn6a) + v(sp6b) - v(sn6b)
bd7 d7 0 v = v(sp7a) - v(sn7a) + v(sp7b) - v(sn7b)
bl0 l0 0 v = (v(sp0) + v(sn0))/2
bl1 l1 0 v = (v(sp1) + v(sn1))/2
bl2 l2 0 v = (v(sp2) + v(sn2))/2
bl3 l3 0 v = (v(sp3) + v(sn3))/2
bl4 l4 0 v = (v(sp4a) + v(sn4a) + v(sp4b) + v(sn4b))/4
bl5 l5 0 v = (v(sp5a) + v(sn5a) + v(sp5b) + v(sn5b))/4
bl6 l6 0 v = (v(sp6a) + v(sn6a) + v(sp6b) + v(sn6b))/4
bl7 l7 0 v = (v(sp7a) + v(sn7a) + v(sp7b) + v(sn7b))/4

* logic inputs: the kit buffer and the wire to it
xl0 y0 q0 vdd_ld 0 sg13g2_buf_1
xl1 y1 q1 vdd_ld 0 sg13g2_buf_1
xl2 y2 q2 vdd_ld 0 sg13g2_buf_1
xl3 y3 q3 vdd_ld 0 sg13g2_buf_1
xl4 y4 q4 vdd_ld 0 sg13g2_buf_1
xl5 y5 q5 vdd_ld 0 sg13g2_buf_1
xl6 y6 q6 vdd_ld 0 sg13g2_buf_1
xl7 y7 q7 vdd_ld 0 sg13g2_buf_1
cw0 q0 0 5f
cw1 q1 0 5f
cw2 q2 0 5f
cw3 q3 0 5f
cw4 q4 0 5f
cw5 q5 0 5f
cw6 q6 0 5f
cw7 q7 0 5f

.control
set num_threads=1

* input capacitance of one gate pair, comparator in reset at mid-supply
ac lin 1 100meg 100meg
let cin_ff = 1e15*abs(imag(i(vcin)))/(2*pi*100meg)
print cin_ff

save clk_src clk_en q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 d4 d5 d6 d7
+ l0 l1 l2 l3 l4 l5 l6 l7 sp0 p0 sn0 n0 i(vsa) i(vck)
tran 2p 269n 0 10p
set wr_singlescale
set wr_vecnames
wrdata comparator.txt clk_src clk_en q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 d4 d5 d6 d7
+ l0 l1 l2 l3 l4 l5 l6 l7 sp0 p0 sn0 n0 i(vsa) i(vck)
.endc

.end
