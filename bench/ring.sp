ikaringmod ring alone at nine DC inputs, driven by the complement generator

.include ../ip/ikaringmod_bias.sp
.include ../ip/ikaringmod_cg.sp

.param vdd=1.2

* as in the tune bench: reltol 1e-3 and trapezoidal, here with a 100 ps step limit
.options reltol=1e-3 method=trap

* supplies and controls
vdda vdd 0 {vdd}
vpwr_en pwr_en 0 {vdd}
vrun run 0 pwl(0 0 7n 0 7.1n {vdd})

* sources as the processor gives them
vin vin_src 0 0.5
rin vin_src vin 1k
vref vref_src 0 0.7
rref vref_src vref 1k

* bias, complement generator and the tuning line bypass, as in the analog top
xbias vdd 0 pwr_en ibias ikaringmod_bias
xcg vdd 0 pwr_en ibias vin vref vtp ikaringmod_cg
xcvin vin 0 cap_cmim w=25.8u l=25.8u

xring vdd 0 vin vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 ikaringmod_ring

* comparator inputs on every phase
* Each phase drives four comparator gates, 2.92 fF each over a full swing
* at tt (bench/sa_load.sp), and about 60 um of route to the comparator row.
.param cphase={4 * 2.92f + 6f}
c0 phi0 0 {cphase}
c1 phi1 0 {cphase}
c2 phi2 0 {cphase}
c3 phi3 0 {cphase}
c4 phi4 0 {cphase}
c5 phi5 0 {cphase}
c6 phi6 0 {cphase}
c7 phi7 0 {cphase}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each input starts from its own operating point with the ring in reset.
* Periods are counted from 25 ns after release, and there is time for four
* periods at 90% of a line from 20 MHz at 0.5 V rising by 180 MHz/V. The
* slow corner set the line (signoff sim signoff/ikaringmod_ring.toml ring
* --corner slow --at temp=0,105 on the extracted ring at 1.6 times the
* first cut's widths): 20.86 MHz at 0.5 V and 0 C, and 103.1 MHz at 0.9 V
* and 105 C, where the line gives 92.
let vins = vector(9) * 0.05 + 0.5
let lowest = 0.9 * (20e6 + 180e6 * (vins - 0.5))
let stops = 33n + 4 / lowest
foreach point 0 1 2 3 4 5 6 7 8
  let vin_now = vins[$point]
  let stop_now = stops[$point]
  alter vin dc = $&vin_now
  save phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 vtp
  tran 20p $&stop_now 0 100p
  wrdata ring_{$point}.txt phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 vtp
  echo "ring point $point vin $&vin_now"
  destroy all
end
.endc

.end
