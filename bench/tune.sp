ikaringmod tuning curve of the ring assembly at nine DC inputs

.include ../ip/ikaringmod_analog.sp

.param vdd=1.2

* reltol 1e-3 and trapezoidal: frequencies within 0.09% of span of reltol 1e-4
* and gear in 62% of the CPU time; a 100 ps step limit moved the top by 0.26%
.options reltol=1e-3 method=trap

* supplies and controls
vdda vdd 0 {vdd}
vpwr_en pwr_en 0 {vdd}
* run and clk_en rise on a falling clock edge
vrun run 0 pwl(0 0 7n 0 7.1n {vdd})
vclk_en clk_en 0 pwl(0 0 7n 0 7.1n {vdd})

* sources as the processor gives them
vin vin_src 0 0.5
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

* Each input starts from its own operating point, with vtp already at its
* DC value and the ring held in reset, so no time is spent settling the
* complement generator. vtp still moves while the ring starts, so 30 ns
* pass before the periods are counted, and then there is time for four
* periods at 90% of a line from 20 MHz at 0.5 V rising by 180 MHz/V, which
* lies below the extracted ring at every corner (the ring bench's slowest,
* slow at 0 C, starts at 20.9 MHz, and slow at 105 C rises by 192 MHz/V),
* so every input keeps at least three whole periods.
let vins = vector(9) * 0.05 + 0.5
let lowest = 0.9 * (20e6 + 180e6 * (vins - 0.5))
let stops = 37n + 4 / lowest
foreach point 0 1 2 3 4 5 6 7 8
  let vin_now = vins[$point]
  let stop_now = stops[$point]
  alter vin dc = $&vin_now
  save xanalog.phi0 xanalog.phi1 xanalog.phi2 xanalog.phi3
  + xanalog.phi4 xanalog.phi5 xanalog.phi6 xanalog.phi7
  + xanalog.vtp xanalog.clk_sa cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 clk_src
  + xanalog.xsa0.out_p xanalog.xsa0.out_n
  + xanalog.xsa1.out_p xanalog.xsa1.out_n
  + xanalog.xsa2.out_p xanalog.xsa2.out_n
  + xanalog.xsa3.out_p xanalog.xsa3.out_n
  + xanalog.xsa4.out_p xanalog.xsa4.out_n
  + xanalog.xsa5.out_p xanalog.xsa5.out_n
  + xanalog.xsa6.out_p xanalog.xsa6.out_n
  + xanalog.xsa7.out_p xanalog.xsa7.out_n
  tran 20p $&stop_now 0 50p
  wrdata tune_{$point}.txt xanalog.phi0 xanalog.phi1 xanalog.phi2 xanalog.phi3
  + xanalog.phi4 xanalog.phi5 xanalog.phi6 xanalog.phi7
  + xanalog.vtp xanalog.clk_sa cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 clk_src
  + xanalog.xsa0.out_p xanalog.xsa0.out_n
  + xanalog.xsa1.out_p xanalog.xsa1.out_n
  + xanalog.xsa2.out_p xanalog.xsa2.out_n
  + xanalog.xsa3.out_p xanalog.xsa3.out_n
  + xanalog.xsa4.out_p xanalog.xsa4.out_n
  + xanalog.xsa5.out_p xanalog.xsa5.out_n
  + xanalog.xsa6.out_p xanalog.xsa6.out_n
  + xanalog.xsa7.out_p xanalog.xsa7.out_n
  echo "tune point $point vin $&vin_now"
  destroy all
end
.endc

.end
