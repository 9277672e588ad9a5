ikaringmod comparator kickback into the phase nodes, phases held at DC

.param level=0.6 split=5m

vsa vdd_sa 0 {vdd}
vck vdd_ck 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 100
ven clk_en 0 pwl(0 0 0.5n 0 0.6n {vdd})

xck vdd_ck 0 clk clk_en clk_sa clk_sa_b ikaringmod_clkbuf
cwclk clk_sa 0 15f
cwclkb clk_sa_b 0 15f

* phases 0 and 4 cross at the level, the others sit at the rails
vph0 phi0 0 {level + split/2}
vph4 phi4 0 {level - split/2}
vph1 phi1 0 {vdd}
vph5 phi5 0 0
vph2 phi2 0 0
vph6 phi6 0 {vdd}
vph3 phi3 0 {vdd}
vph7 phi7 0 0

* comparators as wired in the analog top
xsa0 vdd_sa 0 clk_sa clk_sa_b clk_en phi0 phi4 cmp0 ikaringmod_sa_edge
xsa1 vdd_sa 0 clk_sa clk_sa_b clk_en phi1 phi5 cmp1 ikaringmod_sa_edge
xsa2 vdd_sa 0 clk_sa clk_sa_b clk_en phi2 phi6 cmp2 ikaringmod_sa_edge
xsa3 vdd_sa 0 clk_sa clk_sa_b clk_en phi3 phi7 cmp3 ikaringmod_sa_edge
xsa4 vdd_sa 0 clk_sa clk_sa_b clk_en phi0 phi4 phi1 phi5 cmp4 ikaringmod_sa
xsa5 vdd_sa 0 clk_sa clk_sa_b clk_en phi1 phi5 phi2 phi6 cmp5 ikaringmod_sa
xsa6 vdd_sa 0 clk_sa clk_sa_b clk_en phi2 phi6 phi3 phi7 cmp6 ikaringmod_sa
xsa7 vdd_sa 0 clk_sa clk_sa_b clk_en phi3 phi7 phi4 phi0 cmp7 ikaringmod_sa

.control
set num_threads=1
save clk_src clk_sa clk_sa_b i(vph0) i(vph4) i(vph1) i(vph5)
tran 1p 17n 0 2p
set wr_singlescale
set wr_vecnames
wrdata kick.txt clk_src clk_sa clk_sa_b i(vph0) i(vph4) i(vph1) i(vph5)
.endc

.end
