* ikaringmod ring: four pseudo-differential stages tuned by a series pMOS

* one half stage: gated inverter, tuning pMOS, falling-edge path, reset pair
* vtn reaches no device. The port stays so that the stages, the analog top
* and the drawn cell keep their pins.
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

* tuning pMOS
* It sets the rising edge alone. The gate's nMOS and its rppd are gone,
* because the nMOS share grew with vin at fast and cold and bowed the
* curve there by 1.7% of span, and the rppd lowered the top at slow.
xtp out vtp x vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* falling-edge path
* It discharges the output straight from the input. Four times the drive
* of 0.3/0.5 um, which left the slow top at 167 MHz and bent the curve
* there by 1.3 to 1.6% of span, so the slow top is now about 240 MHz.
xfn out in f1 vss sg13_lv_nmos w=0.6u l=0.25u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* twice the width above, so the run switch adds little in series
xfr f1 run vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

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
