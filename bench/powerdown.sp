ikaringmod power-down current, whole circuit with en held low

.include ikaringmod_chip.sp
.include ../ip/ikaringmod_analog.sp

.param vdd=1.2 vin=0.9
.csparam vdd={vdd}
.model ikaringmod_logic d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/logic/ikaringmod_logic.vvp"]

* supplies
vdda vdd 0 {vdd}
vddd vddd 0 {vdd}

* top of the input range, so the tuning gates' nMOS see the most drive
vin vin_src 0 {vin}
rin vin_src vin 1k
vref vref_src 0 0.7
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
ven en 0 0

xchip vdd vddd 0 vin vref clk en rst_n
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ advance3 advance2 advance1 advance0 valid pwr_en run clk_en
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5 cmpb6 cmpb7 ikaringmod_chip params: vdd={vdd}

.control
save vdda#branch pwr_en run clk_en
tran 0.25n 300n 0 100p

* Idle current is taken from the transient, since a failed operating
* point would quietly start it from a transient one.
meas tran idd avg vdda#branch from=200n to=300n
meas tran pwr_en_max max pwr_en from=100n to=300n
meas tran run_max max run from=100n to=300n
let idd_ua = -1e6 * idd
print idd_ua
print pwr_en_max run_max
.endc

.end
