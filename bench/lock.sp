ikaringmod injection lock of the ring assembly at one DC input

.include ../ip/ikaringmod_analog.sp

.param vdd=1.2
.param vin=0.7
* measured window after the ring has settled
.param window=1u
.csparam window={window}

.options reltol=1e-3 method=trap

* supplies and controls
vdda vdd 0 {vdd}
vpwr_en pwr_en 0 {vdd}
* run and clk_en rise on a falling clock edge
vrun run 0 pwl(0 0 7n 0 7.1n {vdd})
vclk_en clk_en 0 pwl(0 0 7n 0 7.1n {vdd})

* sources as the processor gives them
vin vin_src 0 {vin}
rin vin_src vin 1k
vref vref_src 0 0.7
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100

xanalog vdd 0 vin vref clk pwr_en run clk_en
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 ikaringmod_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* From the operating point with the ring in reset, as in the tune bench
let stop_now = 37n + window
save xanalog.phi0 xanalog.vtp
tran 20p $&stop_now 0 50p
wrdata lock.txt xanalog.phi0 xanalog.vtp
.endc

.end
