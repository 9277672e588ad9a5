ikaringmod complement-generator loop gain, voltage and current injection at the output

* supply and enable
vdd vdd 0 {vdd}
vpwr_en pwr_en 0 {vdd}

* sources as the processor gives them
vin vin_src 0 {vin}
rin vin_src vin 1k
vref vref_src 0 0.7
rref vref_src vref 1k

* The core is no listed cell, so its file is included here.
.include ../ip/ikaringmod_cg.sp

xbias vdd 0 pwr_en ibias ikaringmod_bias
xcore vdd 0 pwr_en ibias vin vref vtp feedback ikaringmod_cg_core

* Loop break between the amplifier output and R2. The 0 V sources carry
* the operating point through, so nothing moves when the loop is opened.
vinj driven vtp dc 0 ac 1
iinj 0 driven dc 0 ac 0
vsense driven feedback 0

* product load on vtp: the ring's tuning gates, held in reset
vrun run 0 0
xring vdd 0 vin vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 ikaringmod_ring

* tuning line loads as placed in the analog top; the ring's own wiring is
* in its extracted netlist
xcvin vin 0 cap_cmim w=25.8u l=25.8u
cwvin vin 0 5f
cwvtp vtp 0 5f

.control
set num_threads=1

op
let vtp_op_v = v(vtp)
print vtp_op_v

save v(driven) v(vtp) i(vinj) i(vsense)
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 10 1g
wrdata cg_loop_voltage.txt v(driven) v(vtp)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata cg_loop_current.txt i(vinj) i(vsense)
.endc

.end
