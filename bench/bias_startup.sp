ikaringmod reference start-up after supply ramps and a pwr_en step

* Three copies of the reference, each loaded by the complement generator.
* The dc values are the powered-up state that op converges to, and the
* pwl waveforms are what the transient sees.

* 1 us supply ramp, pwr_en tied to the supply
vdd_ramp_short vdd_ramp_short 0 dc {vdd} pwl(0 0 1u {vdd})
xbias_ramp_short vdd_ramp_short 0 vdd_ramp_short ibias_ramp_short ikaringmod_bias
vmeter_ramp_short ibias_ramp_short load_ramp_short 0
xcg_ramp_short vdd_ramp_short 0 vdd_ramp_short load_ramp_short vin_ramp_short vref_ramp_short
+ vtp_ramp_short ikaringmod_cg
rin_ramp_short vin_src vin_ramp_short 1k
rref_ramp_short vref_src vref_ramp_short 1k

* 100 us supply ramp, pwr_en tied to the supply
vdd_ramp_long vdd_ramp_long 0 dc {vdd} pwl(0 0 100u {vdd})
xbias_ramp_long vdd_ramp_long 0 vdd_ramp_long ibias_ramp_long ikaringmod_bias
vmeter_ramp_long ibias_ramp_long load_ramp_long 0
xcg_ramp_long vdd_ramp_long 0 vdd_ramp_long load_ramp_long vin_ramp_long vref_ramp_long
+ vtp_ramp_long ikaringmod_cg
rin_ramp_long vin_src vin_ramp_long 1k
rref_ramp_long vref_src vref_ramp_long 1k

* pwr_en step at 1 us with the supply up, 100 ps edge
vdd_enable vdd_enable 0 {vdd}
vpwr_en pwr_en 0 dc {vdd} pwl(0 0 1u 0 1.0001u {vdd})
xbias_enable vdd_enable 0 pwr_en ibias_enable ikaringmod_bias
vmeter_enable ibias_enable load_enable 0
xcg_enable vdd_enable 0 pwr_en load_enable vin_enable vref_enable vtp_enable ikaringmod_cg
rin_enable vin_src vin_enable 1k
rref_enable vref_src vref_enable 1k

* mid-scale input and reference
vin vin_src 0 0.7
vref vref_src 0 0.7

* Point the op at the running state, so that it stands as the reference
* even with no start-up branch to rule out the zero-current one.
.nodeset v(xbias_ramp_short.nbias)=0.27 v(xbias_ramp_short.pbias)={vdd-0.5}
.nodeset v(xbias_ramp_long.nbias)=0.27 v(xbias_ramp_long.pbias)={vdd-0.5}
.nodeset v(xbias_enable.nbias)=0.27 v(xbias_enable.pbias)={vdd-0.5}

.control
set num_threads=1

* Reference currents, powered up. A failed op would go on as a transient
* one without a word, so the script checks these against the zero-current
* state and reads the log.
op
let op_ramp_short_ua = 1e6 * i(vmeter_ramp_short)
let op_ramp_long_ua = 1e6 * i(vmeter_ramp_long)
let op_enable_ua = 1e6 * i(vmeter_enable)
print op_ramp_short_ua op_ramp_long_ua op_enable_ua

save i(vmeter_ramp_short) i(vmeter_ramp_long) i(vmeter_enable) vdd_ramp_short vdd_ramp_long pwr_en
tran 10n 102u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt i(vmeter_ramp_short) i(vmeter_ramp_long) i(vmeter_enable)
+ vdd_ramp_short vdd_ramp_long pwr_en
.endc

.end
