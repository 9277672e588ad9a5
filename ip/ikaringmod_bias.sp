* ikaringmod bias: beta-multiplier current reference with start-up and power-down

.subckt ikaringmod_bias vdd vss pwr_en ibias

* enable inverter
xenp pwr_enb pwr_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenn pwr_enb pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* core, 2.5 uA a branch
* The 1:8 pair sits at the weak edge of moderate inversion (126 mV across
* the rppd at tt), so the current follows kT/q over R. Deeper weak
* inversion takes more gate area and settles more slowly after pwr_en.
xdiode nbias nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwide wide nbias degen vss sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* Stacks with the off pair in power-down. Without it the wide device
* leaked 0.8 uA into the rppd at fast.
xwide_on pbias pwr_en wide vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 52 kohm, 2 um wide for matching
xdegen_a degen degen_mid vss rppd w=2u l=202u
xdegen_b degen_mid vss vss rppd w=2u l=202u

* 1 um pMOS lengths keep the wake-up within 50 ns
xmirror_in pbias pbias vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmirror_out nbias pbias vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output, twice the branch current
xout_a ibias pbias vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xout_b ibias pbias vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* The pull-up's gate on nbias lowers its drive once the core runs, and it
* then leaks 0.28 uA at tt (0.10 uA at slow, 0.47 uA at fast) through the
* sense device, which holds kick below 20 mV. A long kick device keeps
* the start-up overshoot small.
xpull_en pull pwr_enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpullup kick nbias pull vdd sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsense kick nbias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick pbias kick vss vss sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* power-down clamps
xoff_p pbias pwr_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoff_n nbias pwr_enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoff_kick kick pwr_enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends
