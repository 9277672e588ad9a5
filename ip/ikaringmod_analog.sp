* ikaringmod analog top: bias, complement generator, ring, comparator clock and comparators

.subckt ikaringmod_analog vdd vss vin vref clk pwr_en run clk_en
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7

* reference and complement generator
xbias vdd vss pwr_en ibias ikaringmod_bias
xcg vdd vss pwr_en ibias vin vref vtp ikaringmod_cg

* tuning line bypass
* 1 pF on vin with the 1 kohm source is a 1 ns pole, and it soaks up the
* kickback of the eight nMOS tuning gates
xcvin vin vss cap_cmim w=25.8u l=25.8u

* ring
xring vdd vss vin vtp run phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 ikaringmod_ring

* comparator clock
xclk vdd vss clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf

* comparators
* 0 to 3 decide at the stage edges, 4 to 7 midway between them. Every
* phase drives four comparator gates on three comparators, so the loads are
* equal without dummy comparators.
xsa0 vdd vss clk_sa clk_sa_b clk_en phi0 phi4 cmp0 ikaringmod_sa_edge
xsa1 vdd vss clk_sa clk_sa_b clk_en phi1 phi5 cmp1 ikaringmod_sa_edge
xsa2 vdd vss clk_sa clk_sa_b clk_en phi2 phi6 cmp2 ikaringmod_sa_edge
xsa3 vdd vss clk_sa clk_sa_b clk_en phi3 phi7 cmp3 ikaringmod_sa_edge
xsa4 vdd vss clk_sa clk_sa_b clk_en phi0 phi4 phi1 phi5 cmp4 ikaringmod_sa
xsa5 vdd vss clk_sa clk_sa_b clk_en phi1 phi5 phi2 phi6 cmp5 ikaringmod_sa
xsa6 vdd vss clk_sa clk_sa_b clk_en phi2 phi6 phi3 phi7 cmp6 ikaringmod_sa
xsa7 vdd vss clk_sa clk_sa_b clk_en phi3 phi7 phi4 phi0 cmp7 ikaringmod_sa

* estimated wire loads
* The models configuration simulates the ring's schematic, so the ring's
* own drawn wiring is added here as its estimate (signoff extract of the
* drawn ring): 8.6 fF on each phase, 24.0 fF on the crossover phases phi3
* and phi7, 89.7 fF on vtn and 64.9 fF on vtp.
cr0 phi0 vss 8.6f
cr1 phi1 vss 8.6f
cr2 phi2 vss 8.6f
cr3 phi3 vss 24f
cr4 phi4 vss 8.6f
cr5 phi5 vss 8.6f
cr6 phi6 vss 8.6f
cr7 phi7 vss 24f
crvin vin vss 89.7f
crvtp vtp vss 64.9f
* The phase routes leave the ring: the comparator row lies along the drawn
* ring (126 um of stages), and each phase runs from its stage's output
* track to its three comparators, about 60 um at 0.1 fF/um.
cw0 phi0 vss 6f
cw1 phi1 vss 6f
cw2 phi2 vss 6f
cw3 phi3 vss 6f
cw4 phi4 vss 6f
cw5 phi5 vss 6f
cw6 phi6 vss 6f
cw7 phi7 vss 6f
* comparator clocks along the row, about 150 um each
cwclk clk_sa vss 15f
cwclkb clk_sa_b vss 15f

.ends
