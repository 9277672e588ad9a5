* ikaringmod ring: four pseudo-differential stages tuned by transmission gates

* one half stage: gated inverter, tuning gate, reset pair
.subckt ikaringmod_ring_half vdd vss in out vtn vtp run runb rsn rsp

* Every device of the charging and falling paths is 1.6 times the first
* cut's width, and the gate rppd 1.6 times wider, so the curve keeps the
* first cut's shape. The drawn wiring and the comparator inputs do not
* scale with it: 1.6 puts the drawn ring between 20 and 200 MHz at every
* corner point (2.4 reached 228 MHz at fast and 0 C).

* gated inverter
* Its on-resistance bends the curve down and weakens at cold, the gate's
* bow bends it up and grows at hot. The first cut's 1/0.5 um balanced the
* two at tt with the comparators' kickback copies loading the phases.
xpr p1 runb vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
xpi x in p1 vdd sg13_lv_pmos w=1.6u l=0.13u as=0.304p ad=0.544p ps=1.98u pd=3.88u
xni x in n1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=1.18u pd=2.28u
xnr n1 run vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u

* tuning gate
* 2.2 kohm of degeneration takes most of the bow out of the pMOS share
xrs x gate vss rppd w=0.8u l=7u
* small nMOS: it carries the falling edge but bows the curve above threshold
xtn out vtn gate vss sg13_lv_nmos w=0.24u l=0.8u as=0.107p ad=0.107p ps=1.34u pd=1.34u
* pMOS dominant, minimum length for the most linear drive, four fingers
xtp out vtp gate vdd sg13_lv_pmos w=6.4u l=0.13u as=1.7p ad=1.22p ps=5.32u pd=1.52u ng=4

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
xla outa outb vss vss sg13_lv_nmos w=0.24u l=1u as=0.107p ad=0.107p ps=1.34u pd=1.34u
xlb outb outa vss vss sg13_lv_nmos w=0.24u l=1u as=0.107p ad=0.107p ps=1.34u pd=1.34u

.ends

.subckt ikaringmod_ring vdd vss vtn vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7

* run buffer, twice the first cut's for the wider run pMOS on runb
xbp runb run vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn runb run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stages, held at phi = 1 0 0 0 0 1 1 1 with stage 1 pending
x0 vdd vss phi3 phi7 phi0 phi4 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage
x1 vdd vss phi0 phi4 phi5 phi1 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage
x2 vdd vss phi5 phi1 phi2 phi6 vtn vtp run runb runb vdd vss run ikaringmod_ring_stage
x3 vdd vss phi2 phi6 phi7 phi3 vtn vtp run runb vss run runb vdd ikaringmod_ring_stage

.ends
