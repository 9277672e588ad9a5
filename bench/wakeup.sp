ikaringmod wake-up, whole circuit with the logic in d_cosim

.include ikaringmod_chip.sp
.include ../ip/ikaringmod_analog.sp

.param vdd=1.2 vin=0.7
.csparam vdd={vdd}
.model ikaringmod_logic d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/logic/ikaringmod_logic.vvp"]

* reltol 1e-3, trapezoidal, 100 ps steps: the same summed phase advance at tt
* as gear and 50 ps in 75% of the CPU time (design notes, "Bench CPU time")
.options reltol=1e-3 method=trap

* supplies
vdda vdd 0 {vdd}
vddd vddd 0 {vdd}

* sources as the processor gives them
vin vin_src 0 {vin}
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
save clk_src en valid run advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 vdda#branch
tran 0.25n 1.1u 0 100p

* converting, after the first word
meas tran idd avg vdda#branch from=0.6u to=1.1u
let power_mw = -1e3 * idd * vdd
print power_mw

linearize clk_src en valid run advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk_src en valid run advance3 advance2 advance1 advance0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7
.endc

.end
