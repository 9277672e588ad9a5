* ikaringmod ring: four pseudo-differential stages tuned by transmission gates

* one half stage: gated inverter, tuning gate, reset pair
.subckt ikaringmod_ring_half vdd vss in out vtn vtp run runb rsn rsp

* gated inverter
* Its on-resistance bends the curve down and weakens at cold, the gate's
* bow bends it up and grows at hot. These widths balance the two at tt
* with the comparators' kickback copies loading the phases: 1.3/0.65 um
* bowed up by 0.75% of span at 27 C, 0.8/0.4 um bent down by 0.46%.
xpr p1 runb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xpi x in p1 vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xni x in n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xnr n1 run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.88u

* tuning gate
* 3.6 kohm of degeneration takes most of the bow out of the pMOS share
xrs x gate vss rppd w=0.5u l=7u
* small nMOS: it carries the falling edge but bows the curve above threshold
xtn out vtn gate vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pMOS dominant, minimum length for the most linear drive
xtp out vtp gate vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset pair
xrn out rsn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrp out rsp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends

.subckt ikaringmod_ring_stage vdd vss ina inb outa outb vtn vtp run runb rsna rspa rsnb rspb

xa vdd vss ina outa vtn vtp run runb rsna rspa ikaringmod_ring_half
xb vdd vss inb outb vtn vtp run runb rsnb rspb ikaringmod_ring_half

* weak latch, pull-downs only
* A pMOS half held the high side against the weak falling edge at the
* bottom of the range and stalled the ring there, so it is left out.
xla outa outb vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlb outb outa vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends

.subckt ikaringmod_ring vdd vss vtn vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7

* run buffer
xbp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stages, held at phi = 1 0 0 0 0 1 1 1 with stage 1 pending
x0 vdd vss phi3 phi7 phi0 phi4 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage
x1 vdd vss phi0 phi4 phi5 phi1 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage
x2 vdd vss phi5 phi1 phi2 phi6 vtn vtp run runb runb vdd vss run ikaringmod_ring_stage
x3 vdd vss phi2 phi6 phi7 phi3 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage

.ends
