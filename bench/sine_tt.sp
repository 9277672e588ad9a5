ikaringmod sine conversion, whole circuit with the logic in d_cosim

.include ikaringmod_chip.sp
.include ../ip/ikaringmod_analog.sp

* -3 dBFS: 0.141 V amplitude about 0.7 V
.param vdd=1.2 amplitude=0.141421 tone=500k
.csparam vdd={vdd}
.model ikaringmod_logic d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/logic/ikaringmod_logic.vvp"]

* reltol 1e-3, trapezoidal, 100 ps steps: the same summed phase advance at tt
* as gear and 50 ps in 75% of the CPU time (design notes, "Bench CPU time")
.options reltol=1e-3 method=trap

* supplies
vdda vdd 0 {vdd}
vddd vddd 0 {vdd}

* sources
vin vin_src 0 sin(0.7 {amplitude} {tone} 0 0 0)
rin vin_src vin 1k
vref vref_src 0 0.7
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
ven en 0 pwl(0 0 19.95n 0 20.05n {vdd})

xchip vdd vddd 0 vin vref clk en rst_n
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ advance3 advance2 advance1 advance0 valid pwr_en run clk_en
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 ikaringmod_chip params: vdd={vdd}

.control
* 32 valid words end near 8.75 us
save clk_src en valid advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 vdda#branch
tran 0.25n 9u 0 100p

meas tran idd avg vdda#branch from=1u to=9u
let power_mw = -1e3 * idd * vdd
print power_mw

linearize clk_src en valid advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7
set wr_singlescale
set wr_vecnames
wrdata sine_tt.txt clk_src en valid advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7
.endc

.end
