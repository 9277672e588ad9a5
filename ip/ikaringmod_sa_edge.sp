* ikaringmod comparator at a stage edge: the double-tail with one input pair a side, input devices of two fingers

.subckt ikaringmod_sa_edge vdd vss clk_sa clk_sa_b clk_en inp inn q

* nMOS preamp
* 0.6 um pairs: with their kickback copies below, the input load and the power
* grow with the pair width, and 0.6 um still decides in time at slow
xnt tail_n clk_sa vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp fall_p inp tail_n vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.96u pd=3.76u ng=2
xnn fall_n inn tail_n vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.96u pd=3.76u ng=2
xnrp fall_p clk_sa vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnrn fall_n clk_sa vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pMOS preamp, for common modes too low for the nMOS pairs
xpt tail_p clk_sa_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpp rise_p inp tail_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=1.36u pd=2.56u ng=2
xpn rise_n inn tail_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=1.36u pd=2.56u ng=2
xprp rise_p clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprn rise_n clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pMOS preamp into the falling nodes, crossed
* rise_n rises first when inp is higher, so it pulls fall_p down and the
* two preamps add wherever both work
xjp fall_p rise_n vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xjn fall_n rise_p vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* kickback copies
* Each input also drives a copy of its preamp device clocked the other way.
* The pairs take channel and overlap charge from the inputs when they fire
* and the copies give back the same charge at the same edge, so the ring
* nodes see a nearly constant gate load instead of a kick every clock.
* Without them the ring locked to rational fractions of the clock.
* nMOS copies: drains rise with clk_sa, sources held low in reset
xdnt dtail_n clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdnp clk_sa inp dtail_n vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.96u pd=3.76u ng=2
xdnn clk_sa inn dtail_n vss sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.96u pd=3.76u ng=2
* pMOS copies: sources held high in reset, drains pulled low while deciding
* The drains rise in reset only through a copy that conducts, as rise_p and
* rise_n do while deciding. Drains on a clock left an offset above vdd - |Vtp|.
* All copies share one drain node. With one drain a side, the drain of the
* copy whose input had been high stayed low through reset, and the next
* edge kicked the pins 3 mV apart against a 1 mV input.
xdpt dtail_p clk_sa vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdpp drise inp dtail_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=1.36u pd=2.56u ng=2
xdpn drise inn dtail_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=1.36u pd=2.56u ng=2
xdr drise clk_sa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch, held low by clk_sa_b until the falling nodes turn its pull-ups on
* The cross-coupled pMOS sit at the supply end. Below them, mid_p and
* mid_n would float through the reset and keep the last decision.
xlpp mid_p out_n vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=1.08u
xlpn mid_n out_p vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=1.08u
xup out_p fall_p mid_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xun out_n fall_n mid_n vdd sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xlnp out_p out_n vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xlnn out_n out_p vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xrsp out_p clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrsn out_n clk_sa_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* equal inverters
* Their outputs dip while the latch balances near mid-supply, so they
* drive only the equal NAND gates below, never the SR latch, whose
* state-dependent load would otherwise set the next decision.
xs1 set_b out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 set_b out_p vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr1 reset_b out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 reset_b out_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* equal NAND gates, reset side held high while clk_en is low
* The set side is a plain inverter of the same devices; the stack's second
* device only made its pull-down match and loads neither set_b nor reset_b.
xs3 set set_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xs5 set set_b vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr3 reset reset_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr4 reset clk_en vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xr5 reset reset_b reset_x vss sg13_lv_nmos w=0.2u l=0.13u as=0.038p ad=0.068p ps=0.58u pd=1.08u
xr6 reset_x clk_en vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u

* SR latch, q = nor(reset, q_b), q_b = nor(set, q)
* q drives the kit buffer and its wire
xq1 q_x reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xq2 q q_b q_x vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xq3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq4 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 q_bx set vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
xb2 q_b q q_bx vdd sg13_lv_pmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.78u pd=1.48u
xb3 q_b set vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xb4 q_b q vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ends
