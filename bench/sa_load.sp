ikaringmod comparator input load, the charge that one input draws over a full swing

* The ramp lasts ten clock periods, so the charge is averaged over the
* clock phases as a ring phase sees it.
.param t0=3n tramp=40n

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
ven clk_en 0 {vdd}

* a stage-edge comparator: one phase on both p inputs, its complement on both n inputs
vup up_src 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
vdn dn 0 pwl(0 {vdd} {t0} {vdd} {t0+tramp} 0)
vsense up_src up 0
xsa vdd 0 clk clk_en up dn up dn q ikaringmod_sa

.control
set num_threads=1
tran 5p 45n
meas tran charge integ i(vsense) from=3n to=43n
meas tran swing find v(vdd) at=43n
let c_pin_ff = charge / (2 * swing) * 1e15
print c_pin_ff
.endc

.end
