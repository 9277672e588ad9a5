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
* The ring is drawn and simulated extracted, so only the routes outside it
* are estimated here. The comparator row lies along the ring, and each phase
* runs from its stage's output track to its three comparators, about 60 um
* at 0.1 fF/um.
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
* tuning lines from the complement generator and the bypass to the ring's
* ports, about 50 um each
cwvin vin vss 5f
cwvtp vtp vss 5f

.ends
