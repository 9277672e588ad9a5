* ikaringmod complement generator: vtp = vdd - Vrep - delta - k (vtn - 0.5), k = 0.8

* The core keeps the amplifier output and the end of R2 on separate pins so
* that the loop-gain testbench can break the loop between them. The cell
* joins them.
.subckt ikaringmod_cg_core vdd vss pwr_en ibias vtn vref vtp feedback

* enable inverter
xenp pwr_enb pwr_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenn pwr_enb pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* bias input, 5 uA, and its mirrors
xibias ibias ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail tail ibias vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* output sink, 20.8 to 23.0 uA at tt, of which R2 takes up to 8 uA at the top of the range
* The mirror works in weak inversion (0.33 V on its gates) and its ratios
* are not the widths': the operating point puts the sink at 4.2 to 4.6
* times the 5 uA input and the tail at 2.4 times, not 3 and 2.
xsink vtp ibias vss vss sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xrep_n replica ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, about 6 uA a side
* wide for weak inversion, since the centre sits at 0.47 V at slow and cold
xin_sum mirror summing tail vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xin_ref stage1 centre tail vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_in mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_out stage1 mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
xdriver vtp stage1 vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Miller compensation with nulling resistor
xzero stage1 zero vss rppd w=0.5u l=8u
xmiller zero vtp cap_cmim w=20u l=20u

* feedback resistors, 50 and 40 kohm
xr1 vtn summing vss rppd w=0.5u l=96u
xr2 summing feedback vss rppd w=0.5u l=76.8u

* replica of the tuning pMOS at 2.5 uA, near its threshold
xrep_on rep_top pwr_enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrep replica replica rep_top vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* centre = 0.222 vref + 0.556 replica, 60 kohm source
* The replica weight is 1 / (1 + k), so vtp follows vdd and the replica one
* for one. The vref weight sets delta, 0.12 V above threshold at vin = 0.5 V.
xra vref centre vss rppd w=0.5u l=519u
xrb replica centre vss rppd w=0.5u l=207.7u
xrc centre centre_low vss rppd w=0.5u l=519u
xrc_on centre_low pwr_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps, the output floats
xoff_ibias ibias pwr_enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoff_mirror mirror pwr_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoff_stage1 stage1 pwr_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends

.subckt ikaringmod_cg vdd vss pwr_en ibias vtn vref vtp
xcore vdd vss pwr_en ibias vtn vref vtp vtp ikaringmod_cg_core
.ends
