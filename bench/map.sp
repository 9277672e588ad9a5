ikaringmod tuning map of the ring assembly, vtp from a DC source at one input

.param vdd=1.2
.param vin=0.5
* vtp grid, every step from vtp_low up to vdd less vtp_headroom
.param vtp_low=0.15
.param vtp_step=0.05
.param vtp_headroom=0.25
* A column ends once the ring falls below band_base + band_slope (vin - 0.5 V).
* Only laws under 60 MHz of span, or with fmin under 20 MHz, need the points
* below, and those are the longest runs of the column.
.param band_base=20e6
.param band_slope=150e6
.csparam band_vin={vin}
.csparam band_base={band_base}
.csparam band_slope={band_slope}
.csparam vtp_low={vtp_low}
.csparam vtp_step={vtp_step}
.csparam vtp_headroom={vtp_headroom}
.csparam vdd={vdd}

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

* tuning pMOS gates from a DC source
vtp vtp 0 0.5

* complement generator on its own output, for its operating point only
xbias vdd 0 pwr_en ibias ikaringmod_bias
xcg vdd 0 pwr_en ibias vin vref vtp_cg ikaringmod_cg
cwvtp_cg vtp_cg 0 20f

* ring assembly as in the analog top
xcvin vin 0 cap_cmim w=25.8u l=25.8u
xring vdd 0 vin vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 ikaringmod_ring
xclk vdd 0 clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf
xsa0 vdd 0 clk_sa clk_sa_b clk_en phi0 phi4 cmp0 ikaringmod_sa_edge
xsa1 vdd 0 clk_sa clk_sa_b clk_en phi1 phi5 cmp1 ikaringmod_sa_edge
xsa2 vdd 0 clk_sa clk_sa_b clk_en phi2 phi6 cmp2 ikaringmod_sa_edge
xsa3 vdd 0 clk_sa clk_sa_b clk_en phi3 phi7 cmp3 ikaringmod_sa_edge
xsa4 vdd 0 clk_sa clk_sa_b clk_en phi0 phi4 phi1 phi5 cmp4 ikaringmod_sa
xsa5 vdd 0 clk_sa clk_sa_b clk_en phi1 phi5 phi2 phi6 cmp5 ikaringmod_sa
xsa6 vdd 0 clk_sa clk_sa_b clk_en phi2 phi6 phi3 phi7 cmp6 ikaringmod_sa
xsa7 vdd 0 clk_sa clk_sa_b clk_en phi3 phi7 phi4 phi0 cmp7 ikaringmod_sa

* estimated wire loads, as in the analog top
cw0 phi0 0 6f
cw1 phi1 0 6f
cw2 phi2 0 6f
cw3 phi3 0 6f
cw4 phi4 0 6f
cw5 phi5 0 6f
cw6 phi6 0 6f
cw7 phi7 0 6f
cwclk clk_sa 0 15f
cwclkb clk_sa_b 0 15f
cwvin vin 0 5f
cwvtp vtp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* complement generator at this input
op
let map_vdd = v(vdd)
let map_vin = v(vin)
let map_vtp_cg = v(vtp_cg)
let map_replica = v(xcg.xcore.replica)
let map_rep_top = v(xcg.xcore.rep_top)
echo "cg vdd $&map_vdd vin $&map_vin vtp $&map_vtp_cg replica $&map_replica rep_top $&map_rep_top"
destroy all

* Each vtp starts from its own operating point with the ring in reset, and
* vtp rises from the fastest point. A run must hold six rising edges after
* release (one of start-up, three whole periods and one spare), so each run is
* sized from the point before it and doubled when it falls short. The
* column ends with the first run at full length below about 22 MHz.
let release = 7.1n
let longest = 280n
let stop_now = 60n
let last_rate = 0
let vtp_now = vtp_low
let point = 0
while vtp_now < vdd - vtp_headroom + 1e-6
  alter vtp dc = $&vtp_now
  save phi0
  tran 20p $&stop_now 0 50p
  rusage trantime

  * Edges after release, counted on the samples. Kickback dips on a slow
  * edge cross one level twice, so the rises through half the supply and
  * the falls through 30% of it are counted and the fewer is taken.
  let samples = length(time)
  let later = time[1,samples-1] gt release
  let high = phi0 gt (vdd / 2)
  let low = phi0 lt (0.3 * vdd)
  let rises = (high[1,samples-1] gt high[0,samples-2]) * later
  let falls = (low[1,samples-1] gt low[0,samples-2]) * later
  * counts rounded, since mean times length can land just under a whole
  * number and the point was then dropped but the column went on
  let edges = floor(mean(rises) * length(rises) + 0.5)
  let fall_count = floor(mean(falls) * length(falls) + 0.5)
  if fall_count < edges
    let edges = fall_count
  end
  set found = "$&edges"
  let keep = (edges ge 6) + (stop_now ge longest)
  if keep > 0
    wrdata map_{$&point}.txt phi0
    echo "map point $&point vtp $&vtp_now stop $&stop_now edges $&edges"
  end

  * Loop state lives in the constants plot, so it is set only after the
  * analysis plot is gone.
  destroy all
  let edges = $found
  if edges < 6
    if stop_now < longest
      let stop_now = stop_now * 2
      if stop_now > longest
        let stop_now = longest
      end
      continue
    end
    break
  end

  * a run at full length under about 22 MHz, or a point under the band, is
  * the last of the column
  let rate = edges / (stop_now - release)
  if (stop_now ge longest) * (rate lt 22e6)
    break
  end
  if rate lt band_base + band_slope * (band_vin - 0.5)
    break
  end

  * Next run: seven periods at the rate this one predicts, with the fall
  * from the point before repeated. Runs sized at this rate alone fell
  * short and were doubled where the curve is steep.
  let ahead = rate
  if (last_rate > 0) * (rate < last_rate)
    let ahead = rate * rate / last_rate
  end
  let last_rate = rate
  let stop_now = release + 7 / ahead
  if stop_now > longest
    let stop_now = longest
  end
  let point = point + 1
  let vtp_now = vtp_low + point * vtp_step
end
echo "map points $&point"
rusage time
.endc

.end
