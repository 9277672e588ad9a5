Design notes
============

These notes keep the design failures met while building ikaringmod, each
with its cause and fix, the recorded attempts at limits still missed, and
the runs made outside CI. Every figure names the run that made it. Runs
made before the ring was redrawn at 1.6 times its first widths are of the
schematic with estimated wire loads unless they say extracted; runs made
since (section 'The extracted ring in the models configuration' and the
ones that name it) simulate the extracted ring. Runs named ``signoff sim``
used the project's configuration at the corner given.

One-stage sweep
---------------

``make stage-sweep`` holds the output of one half stage at 0.2, 0.5 and
0.8 V and reads its current at the nine process, supply and temperature
points. The drive is vdd - vtp at vin = 0.5 V. Currents in uA:

.. list-table::
   :header-rows: 1

   * - Point
     - rising at vin = 0.5 V, out 0.5 V, drive 0.45 / 0.55 / 0.65 V
     - rising at vin = 0.9 V
     - falling at vin = 0.5 V, out 0.2 / 0.5 / 0.8 V
     - falling at vin = 0.9 V
   * - tt 1.2 V 27 C
     - 4.35 / 10.71 / 18.43
     - 40.3 / 37.3 / 34.3
     - 1.64 / 1.85 / 1.97
     - 5.9 / 9.5 / 13.7
   * - ss 1.08 V 0 C
     - 0.67 / 4.10 / 9.90
     - 27.2 / 25.0 / 21.9
     - 0.72 / 0.80 / 0.86
     - 5.1 / 7.3 / 16.4
   * - ss 1.08 V 105 C
     - 3.27 / 7.94 / 13.75
     - 29.9 / 27.8 / 23.1
     - 0.99 / 1.13 / 1.25
     - 3.9 / 6.2 / 26.5
   * - ss 1.32 V 0 C
     - 0.87 / 4.99 / 11.72
     - 32.1 / 29.7 / 27.9
     - 0.73 / 0.81 / 0.87
     - 5.2 / 7.5 / 7.9
   * - ss 1.32 V 105 C
     - 3.87 / 9.24 / 15.93
     - 34.9 / 32.6 / 30.8
     - 1.00 / 1.14 / 1.21
     - 3.9 / 6.3 / 6.9
   * - ff 1.08 V 0 C
     - 7.18 / 14.91 / 23.75
     - 48.4 / 44.6 / 35.1
     - 2.72 / 3.16 / 3.45
     - 7.3 / 12.7 / 54.2
   * - ff 1.08 V 105 C
     - 12.56 / 20.34 / 28.78
     - 51.8 / 48.2 / 35.0
     - 2.42 / 3.12 / 4.82
     - 5.3 / 10.4 / 69.5
   * - ff 1.32 V 0 C
     - 8.41 / 17.12 / 27.10
     - 55.2 / 51.2 / 48.1
     - 2.75 / 3.20 / 3.39
     - 7.5 / 12.9 / 14.3
   * - ff 1.32 V 105 C
     - 14.24 / 22.94 / 32.47
     - 58.6 / 55.1 / 51.5
     - 2.44 / 3.15 / 3.33
     - 5.4 / 9.9 / 14.4

At a fixed drive the rising current at the bottom of the range moves 20
times between ss cold and ff hot, so the shift has to follow the pMOS
threshold and not only vdd. The drive is set to the threshold plus 0.11 to
0.16 V, which keeps a few uA at the bottom at every point. The falling edge
at vin = 0.5 V, slow and cold, gets 0.72 to 0.86 uA through the gate nMOS
(DR13). The latch pulls the node the rest of the way once its partner has
risen, and the ring alone still runs at 27 MHz there.

Complement generator
--------------------

The complement generator sets vtp = vdd - Vrep - delta - k (vtn - 0.5 V)
with k = 0.8, where Vrep is the source-gate voltage of a replica of the
tuning pMOS at 2.5 uA. R1 (50 kohm) and R2 (40 kohm) are in inverting
feedback around a two-stage Miller amplifier whose other input is a centre
node, 0.222 vref + 0.556 of the replica node, from three rppd resistors.
The replica's weight is 1 / (1 + k), so vtp follows vdd and the pMOS
threshold one for one. In power-down the replica carries no current and the
divider's ground leg is switched off, so vin and vref see no DC path.

The plan's shift current into the summing node was tried and dropped. A
current into an inverting summing node follows vdd only through a mirror,
whose own gate-source voltage adds a second threshold, and a part taken from
the bias current grows by 25% from 0 to 105 C, which moved the shift by
0.14 V the wrong way (scratch DC runs of 96 variants, best error 0.24 V
against the wanted drive). The centre node holds the drive to the pMOS
threshold within 0.05 V at every corner. vtp stays between 0.15 V at
vin = 0.9 V and vdd - abs(Vtp) - 0.1 V at vin = 0.5 V at all ten points
(DR11), and k is 0.8 rather than 0.85 because at slow those two bounds leave
no room for 0.85. The plan's 41 uA sink assumed some 15 uA through R2 from
the shift current; without it R2 carries at most 8 uA, so the sink is 21 uA
at tt (DR12).

``signoff sim ... cg_loop`` at vin = 0.5 and 0.9 V: phase margin 73.5 and
68.2 degrees at tt, 75.0 and 66.9 at slow, 72.3 and 69.0 at fast, unity gain
13.4 to 19.8 MHz, DC loop gain 39.6 to 44.9 dB. With a 14 um Miller
capacitor the margin was 55.6 to 62.8 degrees, so it is 20 um. The first
draft's amplifier had a DC loop gain of only 2.2 to 26, because its 10/1 um
driver needed so much gate drive that the stage-1 input device sat in
triode. Its phase margin of 90 to 116 degrees passed the row while the loop
hardly worked, so the DC loop gain is now a row of its own (cg_loop_gain,
at least 36 dB).

Tuning curve
------------

The ring alone with an ideal vtp showed four things. The pMOS path is
concave (velocity saturation) and the gate nMOS convex, growing at hot as
its threshold falls. A latch with a pMOS half held the high side against
the weak falling edge and stalled the ring below about 20 MHz, which bent
the bottom down by 1 to 4% of span, so the latch is two weak nMOS
pull-downs. With the drive held at the pMOS threshold plus 0.16 V, five of
the six points reached 0.25 to 0.58% and ss at 0 C 1.16%. And span against
highest frequency does not close by the drive alone: ss at 105 C spanned
91 MHz where ff at 0 C reached 206 MHz, since the slope follows the devices'
transconductance.

Three recorded attempts at tuning_linearity, ring alone with vtp from the
schematic complement generator and the comparator gates as plain loads
(scratch runs), lowest to highest frequency in MHz and linearity in % of
span:

.. list-table::
   :header-rows: 1

   * - Point
     - 1: inverter 1/0.5 um
     - 2: inverter 2/1 um, 6.2 kohm rppd
     - 3: inverter 1.3/0.65 um (kept)
   * - tt 27 C
     - 34.8-167.3, 0.36
     -
     - 36.7-177.9, 0.33
   * - tt 0 C
     - 32.5-170.9, 0.58
     - 27.7-162.9, 1.29
     - 34.5-181.9, 0.14
   * - tt 105 C
     - 40.1-156.9, 0.31
     - 34.6-149.8, 1.81
     - 41.7-166.0, 0.98
   * - ss 0 C
     - 25.3-129.3, 1.51
     - 23.0-131.5, 0.94
     - 27.2-139.6, 0.55
   * - ss 105 C
     - 31.6-122.0, 0.32
     - 28.9-125.3, 1.86
     - 33.1-131.3, 0.74
   * - ff 0 C
     - 42.0-208.8, 0.63
     - 33.2-185.9, 2.16
     - 43.6-219.3, 0.82
   * - ff 105 C
     - 49.7-187.7, 0.53
     - 40.5-168.0, 1.72
     - 51.0-195.2, 1.00

The inverter limits the top at cold in attempt 1, attempt 2 is convex
everywhere, and attempt 3 lies between them with its worst point at 1.0%.
What is left is the temperature dependence of the gate nMOS share, which a
shift in vtp does not reach.

In the ring assembly (``signoff sim ... tune``, nine DC inputs, each from
its own operating point, periods counted from 30 ns after release) the
clocked comparators pull the ring onto rational fractions of 250 MHz:

.. list-table::
   :header-rows: 1

   * - Run
     - lowest to highest (MHz)
     - span (MHz)
     - linearity (% of span)
     - locked points
     - decision deviation (deg)
     - crossing levels (V)
   * - tt 0 C
     - 31.25-156.1
     - 124.9
     - 1.36
     - 2
     - 5.0
     - 0.534-0.789
   * - tt 105 C
     - 31.25-141.2
     - 109.9
     - 2.17
     - 2
     - 6.3
     - 0.517-0.806
   * - slow 0 C
     - 27.3-117.1
     - 89.8
     - 4.89
     - 2
     - 13.1
     - 0.495-0.750
   * - slow 105 C
     - 31.25-110.5
     - 79.3
     - 2.61
     - 1
     - 6.5
     - 0.460-0.745
   * - fast 0 C
     - 31.25-187.6
     - 156.4
     - 1.61
     - 1
     - 6.0
     - 0.530-0.809
   * - fast 105 C
     - 44.0-167.1
     - 123.1
     - 1.52
     - 0
     - 6.1
     - 0.529-0.850

At tt, 0 C and vin = 0.5 V the ring runs at 31.64 MHz with the comparator
clock gated and locks at exactly 31.25 MHz (250/8) when it runs (scratch
runs of the analog top, 400 ns). It still locked with the ring devices
doubled and 10 fF of cmim on each node, with vtp from an ideal source, and
with 1 pF on vtp, so the pull comes through the phase nodes from the
comparators' input kick. The comparator load and kick also slow the ring by
10 to 15%, which costs the span at slow. Fast at 105 C has no locked point
and still bows by 1.52% (1.00% alone), so the bow at hot is real. The
phase pairs cross between 0.46 and 0.85 V, inside the comparator's
0.1 V to vdd - 0.1 V.

Failures met:

* The first one-stage sweep loaded no resistor corner and failed once the
  half stage held an rppd. It now loads the resistor and capacitor corners
  of each point.
* Mirrors of 1 um length in weak inversion copied 5 uA as 12 to 15 uA into a
  drain at 0.3 V. They are 2 um long.
* ngspice read ``tune_$&point.txt`` as the vector ``point.txt``; the file
  name is written ``tune_{$point}.txt``.
* Kickback puts dips of some 50 mV on the slow phase edges, and a plain
  mid-supply crossing counted some edges twice. The crossing now re-arms
  only after the phase has fallen below 30% of the supply.
* vtp moved 0.67 mV within 40 ns of release at slow, 105 C and 0.9 V, so the
  tune bench waits 30 ns before it counts periods.
* A 100 ps step limit read 98.36 MHz where 50 ps read 98.07 MHz (tt, 0 C,
  0.7 V, clock gated, 150 ns), 0.25% of the span, so the tune bench keeps
  50 ps.

Bias reference
--------------

The reference is a beta multiplier with a 1:8 nMOS pair (4/1 and 32/1 um)
over a 52 kohm rppd, 2 um wide for matching. Its pair runs at the weak edge
of moderate inversion (126 mV across the rppd at tt), so the current
follows kT/q over R and spreads about as that ratio does over the resistor
corners. It sources 5.01, 4.08 and 6.85 uA into the complement generator's
bias diode at tt, slow and fast (op runs, loaded by the complement
generator), and draws 12.2 uW at tt. The corner crossings (ss at 105 C, ff
at 1.08 V and 0 C, passives against transistors) give 4.15 to 6.75 uA.
Going deeper into weak inversion (a 40/1 um diode) did not narrow the
spread (0.80 and 1.47 of tt) and slowed the wake-up.

Failures met:

* The first resize with a 20 um diode dropped nbias to 0.24 V, and the 2/1 um
  sense device could no longer hold the kick node low against the 0.58 uA
  pull-up. The kick device stayed on and the output rose to 23.7 uA. The
  sense device is now 2/0.5 um and the pull-up's gate sits on nbias, so its
  drive falls once the core runs (0.28 uA at tt, 0.47 uA at fast).
* With 2 um pMOS lengths and a 0.5/0.5 um kick device the current overshot
  up to 12 times its final value and settled in 69 to 103 ns after pwr_en,
  against the 100 ns of the wake-up sequence. 1 um pMOS lengths and a
  0.15/2 um kick device settle in 15, 44 and 16 ns at tt, slow and fast
  (``signoff sim ... bias_startup``, enable_settle_ns), and within 46 ns at
  every crossing run with ``--at``.
* With pwr_en low the wide device leaked 0.83 uA from pbias into the rppd at
  fast, most of the 1 uA power-down budget. A series switch on its drain
  brings the block to 25 nA (op, pwr_en low).

The start-up fault. The reference starts itself after a pwr_en step: at
very low current its loop gain is the 1:8 ratio, and the power-down switch
shares charge into pbias at the enable edge. So a start-up branch that is
simply disconnected is not caught by reference_startup. Runs on patched
copies with ``signoff sim ... bias_startup``:

.. list-table::
   :header-rows: 1

   * - Fault
     - tt
     - slow
     - fast
   * - kick drain on a net of its own
     - passes, 39 ns
     - passes, 94 ns
     - passes, 16 ns
   * - pull-up cut from its supply
     - passes, 47 ns
     - passes, 182 ns
     - passes, 20 ns
   * - kick drain on nbias (planted as bias_kick_wrong_node)
     - fails, 98.2%
     - fails, 99.8%
     - passes, 16 ns

At fast the core starts from leakage within about 100 ns even with no
start-up branch, so no start-up fault can fail the row there. Moving the
power-down switch to the ground end of the rppd removes the charge-sharing
kick, so a removed branch then fails at tt and slow, but the wake-up slows
to 46, 58 and 38 ns. That change was not taken, since it makes the design
slower only so that a fault is caught.


Comparator and clock buffer
---------------------------

The specification names StrongARM comparators. The comparator as built is a
double-tail latch with complementary preamps, because a StrongARM's nMOS
pair makes no decision at common modes at or below 0.5 V at slow and
decides 2.13 ns late at 0.54 V (FL3). This changes the architecture and is
listed as open until the plan is reviewed again.

The nMOS preamp (first 0.8 um pairs and a 1.6 um tail, 0.6 and 1.2 um
since the kickback copies below) works at middle and high common modes,
the pMOS preamp (first 0.4 and 0.6 um, now 0.3 and 0.45 um) at low ones, and it acts
on the same falling nodes through 0.2 um nMOS, so the two add where both
work. The falling nodes gate the pull-ups of the latch. The latch outputs
drive only equal inverters, which drive only equal NAND gates, which set a
NOR SR latch, so the SR latch's state never loads the latch. The reset-side
NAND takes clk_en, so q is low while clk_en is low. The clock buffer is a
NAND2 of clk and clk_en and one 6/3 um inverter, 96, 136 and 75 ps at tt,
slow and fast.
It now gives clk_sa_b too, through a transmission gate and a 3/1.5 um
inverter (section 'Comparator clock pair').

``signoff sim ... comparator``, as first built: at tt, slow and fast it decides 1 mV of
either sign after either previous decision at every level from 0.1 V to
vdd - 0.1 V, with no wrong decision (248 cases a corner) and no output left
high while cleared. The latest decision comes 0.665, 1.493 and 0.419 ns
after the clock source's edge, and eight comparators with the clock buffer
take 124 uW at tt. The crossings ss at 105 C, ss at 1.32 V and ff at
1.08 V (both temperatures) give no wrong decision and 0.59 to 1.16 ns.
One input is 1.32 fF in reset and 2.06 fF while deciding (ac runs at 0.6 V,
tt), so each ring phase carries about 8.2 fF while the comparators decide.
Kickback is common mode, 72 mV through the bench's 3 kohm at tt, with under
1 mV between the pins of a pair. No mismatch run was made, so the
comparator's offset is not known yet.

Failures met:

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first draft keeps its last decision (FL2)
     - The SR latch's NAND2 and NAND3 loaded setb and resetb unequally and by state.
     - Equal inverters, then equal NAND gates, between the latch and the SR latch.
   * - No decision below 0.4 to 0.5 V, and 2.13 ns at 0.54 V, at slow (FL3)
     - Minimum nMOS pairs only, near threshold at slow.
     - A pMOS preamp for low common modes and 0.8 um nMOS pairs.
   * - A double-tail with a separately clocked latch tail decided the wrong sign at 0.7 V and above at tt
     - The nMOS preamp fell in 70 ps, before the latch tail turned on, and coupled into the latch outputs against the input.
     - Latch pull-ups gated by the falling nodes, with no separate latch tail.
   * - Decisions toggled every cycle at interpolating spreads of 0.45 V and more, at tt
     - The latch outputs balanced at 0.56 V for about 300 ps, at the inverters' threshold, and the inverters fed the SR latch's state back.
     - Inverter then equal NAND gate on each side.
   * - NOR gates after the latch gave 11 wrong decisions at slow and 49 at fast
     - Their threshold lay below the latch's balance point, so both fell while it balanced.
     - As above.
   * - Single inverters into a NAND SR latch gave 20 to 22 wrong decisions at fast
     - The inverters' outputs dipped while the latch balanced, by amounts that depended on the SR latch's state.
     - As above. Skewed inverters were tried first: 2.0 to 2.4 ns at slow and still 3 to 6 wrong at fast.
   * - The node between the input-gated pull-up and the cross-coupled pMOS floated through reset at a level set by the last decision
     - Device order in the pull-up stack (found by reading).
     - The cross-coupled pMOS sit at the supply end.

With rail inputs that sum to exactly zero (inp1 = vdd, inn1 = 0, inp2 = 0,
inn2 = vdd) q came out low after either previous decision at tt, so that
decision is set by the circuit's residual asymmetry, not by memory (FL4).
The ring has to keep its edges overlapping so that a summing comparator
never sees that case at a crossing.


Comparator kickback and the ring
--------------------------------

The clocked comparators pulled the ring onto rational fractions of the
250 MHz clock (31.25, 62.5 and 93.75 MHz in the tune runs above). Scratch
runs held one comparator's inputs at DC through ideal sources, with the
other seven on the clock buffer, and integrated the charge each source gave
over each half of a clock period (tt, 27 C). The kick is not a fixed
charge: it grows with the input level, from 0.065 fC a pin pair at 0.2 V to
1.20 fC at 1.0 V on the rising edge, and the falling edge returns it. It is
a step of gate capacitance (about 0.7 fF a pin between reset and deciding)
plus a small offset. Each ring phase carries four pins, so the kick is 1.4
to 2.4 fC a clock at the crossing levels, 50 to 100 mV on a node of some
25 fF. Eight identical phases 45 degrees apart make its net effect repeat
every 45 degrees of ring phase, so the ring locks wherever 250 MHz times
p/8 lies within its lock range, as the 31.25 MHz lock at tt, 0 C and
vin = 0.5 V in the section above shows.

Kick charge per input node, rising clock edge, fC, tt, 27 C (scratch runs):

.. list-table::
   :header-rows: 1

   * - Variant
     - 0.2 V
     - 0.5 V
     - 0.7 V
     - 0.8 V
     - 1.0 V
   * - no compensation
     - 0.065
     - 0.354
     - 0.601
     - 0.831
     - 1.198
   * - a 0.4 um nMOS capacitor on the clock
     - -0.498
     - -0.239
     - -0.041
     - 0.161
     - 0.468
   * - nMOS copies of the pairs clocked the other way
     - -0.484
     - -0.357
     - -0.285
     - -0.152
     - 0.010
   * - and pMOS copies, drains on the inverted clock
     - -0.016
     - -0.007
     - -0.009
     - 0.092
     - 0.211
   * - and pMOS copy drains that rise only through a conducting copy (kept)
     - -0.015
     - -0.008
     - -0.009
     - 0.025
     - -0.007

A MOS capacitor on a clock gives back mostly overlap charge, so it shifts
the curve but does not cancel its slope. Copies of each preamp device,
clocked the other way, see the opposite swing and channel state at every
level and cancel it. What is left is the low node of a pair at opposite
rails (0.4 to 0.6 fC), where the node is held by its stage. With the copies
the pairs were narrowed to 0.6 um (nMOS) and 0.3 um (pMOS), since input
load and power grow with the pair width.

``signoff sim ... comparator`` with the copies: tt decides at 0.682 ns,
slow at 1.621 ns, with no wrong decision and no output left high while
cleared; power 139.7 uW at tt (124.2 uW before), 100.3 uW at slow; the
common-mode kick through the bench's 3 kohm fell from 72 to 28 mV at tt.
``signoff sim ... tune`` at tt: no locked point at 0 or 105 C (two each
before); linearity 0.64% of span at 0 C and 1.56% at 105 C (1.36% and
2.17% before); span 111.3 and 94.2 MHz (124.9 and 109.9 MHz before), since
the copies double the gate load the ring sees.

Comparator clock pair
---------------------

The kickback copies switch while the pairs they copy switch the other
way, so they need the complement of clk_sa. Each comparator used to make
it with a local inverter, which lagged clk_sa by 64 to 128 ps. The clock
buffer now gives both clocks, each one inverting stage from clk: clk_sa
from the NAND of clk and clk_en as before, and clk_sa_b from a
transmission gate that passes clk while clk_en is high (held low
otherwise) and an inverter of half the true driver's size, since clk_sa_b
carries about half the gate load. The comparators lose their two inverter
devices and take clk_sa_b as a port:

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - ikaringmod_clkbuf
     - vdd vss clk clk_en clk_sa clk_sa_b
   * - ikaringmod_sa
     - vdd vss clk_sa clk_sa_b clk_en inp1 inn1 inp2 inn2 q
   * - ikaringmod_sa_edge
     - vdd vss clk_sa clk_sa_b clk_en inp inn q

The transmission gate's pMOS carries both edges. We swept its size and the
complement driver's in scratch copies of the kick deck at tt (complement
driver 1.6 to 3 um, nMOS 0.15 to 1.5 um) and kept 1 um and 0.15 um with a
3/1.5 um driver. ``make kick`` (``signoff sim ... kick``, eight comparators
on the clock buffer, the eight phases held at DC by ideal sources, phases
0 and 4 at the level and 5 mV apart, the others at the rails) then gives,
at level 0.6 V (schematic, run kick_final of commit 7c9d4fc against the
same deck on the circuit of 93ceb29):

.. list-table::
   :header-rows: 1

   * - Corner
     - complement behind clk_sa at mid-supply, rising and falling clock (ps)
     - 20-80% edges clk_sa, clk_sa_b, rising clock (ps)
     - falling clock (ps)
   * - tt, local inverter
     - 67.8, 64.4
     - 115.8, 48.6
     - 75.6, 52.1
   * - tt, clock pair
     - -4.9, -15.7
     - 70.7, 59.7
     - 62.1, 76.1
   * - slow, local inverter
     - 126.9, 107.7
     - 167.1, 64.7
     - 106.8, 68.7
   * - slow, clock pair
     - -0.4, -12.2
     - 95.9, 86.1
     - 95.4, 103.6
   * - fast, local inverter
     - 41.4, 45.0
     - 83.9, 41.6
     - 65.2, 43.9
   * - fast, clock pair
     - -6.0, -17.0
     - 58.1, 51.5
     - 48.9, 65.0

The same runs integrate the current of each phase source. The net charge
is what a node receives from the comparators over the half period after
an edge (the period's total is under 0.001 fC everywhere), and the peak is
the largest running charge within 0.6 ns of the rising edge, which shows
how far the copies' charge lags or leads the pairs' (positive when the
comparators push charge into the node). The deck also prints the running
charge integrated over the same 0.6 ns, its first moment in fC ps:

.. list-table::
   :header-rows: 1

   * - Corner, level
     - crossing node net, before / after (fC)
     - crossing node peak, before / after (fC)
     - node at vdd net, before / after (fC)
     - node at vss net, before / after (fC)
   * - tt, 0.5 V
     - 0.016 / 0.017
     - 1.28 / 1.53
     - 0.023 / -0.300
     - 0.869 / 0.874
   * - tt, 0.7 V
     - 0.005 / 0.011
     - 1.53 / 1.87
     - 0.015 / -0.304
     - 0.868 / 0.873
   * - slow, 0.5 V
     - -0.033 / -0.025
     - 1.28 / 1.44
     - -0.017 / -0.303
     - 0.783 / 0.786
   * - slow, 0.6 V
     - -0.054 / -0.182
     - 1.39 / 1.58
     - 0.004 / -0.406
     - 0.783 / 0.787
   * - slow, 0.7 V
     - -0.023 / -0.180
     - 1.51 / 1.75
     - 0.010 / -0.427
     - 0.783 / 0.787
   * - fast, 0.5 V
     - 0.017 / 0.018
     - 1.27 / 1.56
     - 0.019 / -0.325
     - 0.942 / 0.948
   * - fast, 0.7 V
     - 0.018 / 0.019
     - 1.56 / 1.91
     - 0.019 / -0.325
     - 0.942 / 0.948

The clock pair did not balance the copies in time. The peak grew by 12 to
23% at every corner and level, and the falling-edge peak (not in the
table) from -1.3 to -2.4 fC to -1.9 to -3.1 fC. The pairs switch through
their tail nodes, which xnt and xpt have to pull across, while the copies
switch on the clocks themselves (the nMOS copies' drains are clk_sa), so
the copies lead the pairs by the tails' delay. The inverter's lag had
covered part of it. The changes in the net charge at the vdd node and at
slow come from the pMOS copies' shared drain (next section), not from the
clock pair, whose own run (kick_after, the clock pair with separate drains)
kept the net within 0.01 fC of before everywhere. Whether the larger peak
widens the lock zones is for the lock bench to show. Copies that switch
through tail nodes of their own, sized like xnt and xpt, would be the next
thing to try.

``signoff sim ... comparator`` with the clock pair alone (run step1 of
commit 5b8ea84): 0.647, 1.596 and 0.409 ns at tt, slow and fast, no wrong
decision in 248 cases a corner, none cleared, 134.8 uW at tt (139.7 before),
and 35.7 mV of common-mode kick at the bench's 3 kohm at tt (28.1 before).

Comparator cases after large inputs
-----------------------------------

The comparator bench now runs a second program from 205 ns, after the
level sweep and the clear. In sixteen cycles every 1 mV decision follows
a decision of the other sign or the same sign, taken first at plus or
minus 0.3 V and then with the inputs at vdd and vss. The stage-edge
comparators 0 to 3 sit at 0.40, 0.49, 0.58 and 0.67 of vdd (0.43 to 0.72 V
at slow, 0.48 to 0.80 V at tt, 0.53 to 0.88 V at fast), which spans where
the phases cross in the tune runs. The interpolating comparators 4 to 7
sit at the same levels with their two pairs' common modes 0.1, 0.2, 0.2 and
0.15 V apart, the 1 mV on one pair and no difference on the other. The
figures ``large_program_cases``, ``large_program_wrong`` and
``large_program_decide_ns`` report this program alone, and its cases count
in decide_ns and wrong_decisions. The kick figures stay on the level
sweep.

``signoff sim ... comparator --corner tt,slow,fast`` on commit 7c9d4fc
(run final, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - decide_ns (level sweep alone)
     - wrong of 376
     - cleared
     - power (uW)
     - kick at 3 kohm (mV)
   * - tt
     - 0.646 (0.642)
     - 0
     - 0
     - 134.6
     - 35.8
   * - slow
     - 1.696 (1.589)
     - 0
     - 0
     - 96.1
     - 25.8
   * - fast
     - 0.405 (0.405)
     - 0
     - 0
     - 195.5
     - 40.3

The latest decision at slow is a 1 mV after 0.3 V of the other sign at
0.53 V, 0.1 ns later than the latest in the level sweep, which leaves
0.10 ns of the 1.8 ns.

Failures met:

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - 1 mV after 0.3 V of the other sign decided wrong at 0.80 V at tt, both signs (run step2)
     - Each side's pMOS copies had a drain of their own, and the copy of an input near 0.95 V hardly conducts in reset. Its drain reached 0.59 V by the next edge against 1.20 V on the other side, and the edge kicked the pins from +0.67 to -2.26 mV in 0.2 ns (scratch run of one comparator with its inner nodes).
     - One drain node for all four pMOS copies, with one 0.3 um pull-down.
   * - 1 mV on one pair decided wrong in one sign in every interpolating comparator at tt and slow (runs step2 and cut1), with the pairs 0.1 to 0.2 V apart and each pair 0.1 or 0.3 V apart in its own inputs, opposite to the other
     - The pairs' transconductances differ at different common modes, so the comparator weighs the two differences unequally and its threshold moves by more than 1 mV.
     - None in the circuit. This shifts the decision phase rather than making an error, so the bench drives the pairs apart with no difference of their own, and the weighted threshold is left to the decision phases of the tune bench.

Comparator device count
-----------------------

The stage-edge comparators 0 to 3 take the same phase on both pins of a
side, so each pair of input devices is one device of m=2 in their own cell,
ikaringmod_sa_edge, with the same gate load on every phase. The set-side
NAND gate held a pMOS that never turns on and an nMOS that never turns off,
only to match the reset side; it is an inverter now, since those devices
load neither set_b nor reset_b. The pMOS copies share one drain and one
pull-down (previous section). Devices, each cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - 93ceb29
     - 7c9d4fc
   * - interpolating comparator (ikaringmod_sa)
     - 58
     - 53
   * - stage-edge comparator (ikaringmod_sa_edge)
     - 58
     - 45
   * - clock buffer
     - 6
     - 13
   * - eight comparators and the clock buffer
     - 470
     - 405

CPU of one ``signoff sim ... comparator --corner tt`` run, one thread,
with other jobs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Circuit and program
     - CPU (s)
   * - 93ceb29, level sweep (205 ns)
     - 174.7
   * - 7c9d4fc, the same level sweep
     - 134.3
   * - 7c9d4fc, level sweep and large-input program (269 ns)
     - 163.3

The old program costs 23% less on the new circuit, and the bench with the
large-input program, 31% longer, still costs 7% less than before. No whole-circuit run
was repeated, so the cost of a converting microsecond after the cut is not
measured; the comparators are now 392 of about 530 devices.

StrongARM evidence
------------------

``make strongarm`` (``signoff sim ... strongarm --corner slow --at
level=0.5,0.71``) puts an nMOS-input and a pMOS-input StrongARM beside a
stage-edge double-tail on the clock buffer, each on its own ring nodes,
with the comparator bench's 1 mV of signs + - - + + - - + +. Each
StrongARM has two 0.9 um input devices a side, the nMOS and pMOS pair
width that every pin of the double-tail drives, a 1.8 um tail, the
double-tail's latch sizes and its output chain. Nine decisions a level at
slow (schematic, run strongarm_final of commit 7c9d4fc):

.. list-table::
   :header-rows: 1

   * - Comparator
     - 0.50 V
     - 0.71 V
   * - double-tail
     - 1.533 ns, no wrong decision
     - 1.121 ns, no wrong decision
   * - nMOS-input StrongARM
     - 5 wrong, q never moves
     - 1.083 ns, no wrong decision
   * - pMOS-input StrongARM
     - 1.844 ns, no wrong decision
     - 5 wrong, q never moves

The nMOS StrongARM has too little overdrive to decide at 0.50 V and the
pMOS one none at 0.71 V. The pMOS StrongARM at 0.50 V also decides after
the 1.8 ns limit. Neither covers the crossing range alone, which is what
keeps the double-tail with both preamps.

Comparator changes in the ring assembly
---------------------------------------

``signoff sim ... tune --corner tt --at temp=0`` on each step, the later
ones on scratch copies of the circuit (schematic, one run each):

.. list-table::
   :header-rows: 1

   * - Circuit
     - lowest to highest (MHz)
     - linearity (% of span)
     - decision deviation (deg)
     - decision mismatches
     - locked points
   * - 93ceb29, local inverters
     - 24.22-127.49
     - 0.232
     - 6.68
     - 2
     - 0
   * - clock pair (5b8ea84)
     - 24.22-127.49
     - 0.224
     - 6.27
     - 3
     - 0
   * - clock pair and the pMOS copies' shared drain
     - 24.52-128.63
     - 0.416
     - 8.01
     - 9
     - 0
   * - 7c9d4fc, also the stage-edge cell and the set-side inverter
     - 24.52-128.63
     - 0.416
     - 8.01
     - 9
     - 0
   * - as 7c9d4fc, nMOS copies' drain through 6 um of rhigh, 0.45 um xdpt
     - 24.40-128.48
     - 0.433
     - 7.16
     - 8
     - 0

At slow and 0 C (same bench, ``--corner slow --at temp=0``) the clock
pair alone gives 18.76-96.19 MHz, 1.068% of span, 7.23 degrees and 20
mismatches, and 7c9d4fc gives 18.99-97.22 MHz, 0.883%, 7.61 degrees and 13
mismatches, with no locked point in either.

The stage-edge cell and the set-side inverter leave every figure exactly
as it was, as they should. The shared drain of the pMOS copies costs 0.19%
of span at tt and 0 C and gains 0.19% at slow and 0 C. It moves the net charge a node takes at high levels
(from 0.02 to -0.30 fC an edge at the vdd node, and from -0.05 to
-0.18 fC at 0.6 and 0.7 V at slow), so the ring's pull now varies with the
input. The separate drains had balanced that by rising only partway
through reset, which is the same slow settling that kept the last
decision, so we kept the shared drain and its correct decisions. The
other corners and temperatures were not rerun. A balance at high levels
without that memory is still to be found.

Whole-circuit runs of 7c9d4fc (schematic): ``signoff sim ... wakeup
--corner tt --at vin=0.9`` wakes in 285.1 ns with a first word 0.002% of
full scale off and 0.2415 mW, and settles at 8.0645 states a clock, where
the circuit of 1a4df79 sat at exactly 8.000, held at 125 MHz. The run took
619 CPU seconds for 1.5 us with other jobs sharing the machine, so it does
not show the cut's saving against the 7.9 to 10.4 minutes of the CI run.
``signoff sim ... powerdown --corner fast`` gives 0.598 uA (0.623 uA
before) in 120 CPU seconds.

The last row is a recorded attempt at the copies' timing. A resistor
between clk_sa and the nMOS copies' drains delays the copies by its RC.
In scratch runs of one comparator with each device group on its own
source (tt, 0.6 V) the nMOS copies led their pairs by 84 ps at the rising
clock and 68 ps at the falling one, and the pMOS copies led by 150 ps and
lagged by 128 ps. An ideal 50 kohm brought the nMOS copies to within 30 ps
at both edges, while resizing xdr and xdpt moved the pMOS copies by at most
62 ps. With 6 um of
rhigh the crossing node's peak fell from 1.58 to 1.72 fC to 0.61 to
0.93 fC at the rising edge and from 1.91 to 3.09 fC to 1.19 to 2.33 fC at
the falling one (kick runs at 0.6 V, three corners), but the node at vdd
took a larger moment (-250 to -370 against -66 to 83 fC ps), and the
tuning curve did not straighten, so the resistor was not kept.

Tuning linearity in the ring assembly
-------------------------------------

Recorded attempts at tuning_linearity in the ring assembly at tt, each from
``signoff sim ... tune --corner tt --at temp=...`` on a copy of the project
with one change. Linearity in % of span, then span in MHz. The SNDR column
is a scratch estimate, not the model: the measured curve (a quartic through
the nine points) drives an ideal first-order modulator with the sinc²
decimator, and the 32-word sine fit of bench/sine_tt.py reads its words.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 0 C
     - 27 C
     - 105 C
     - SNDR estimate at 27 C (dB)
   * - before: inverter 1.3/0.65 um, no kickback copies
     - 1.36, 124.9 (2 locked points)
     -
     - 2.17, 109.9 (2 locked points)
     -
   * - 1: kickback copies in the comparators
     - 0.64, 111.3
     - 0.75, 106.6
     - 1.56, 94.2
     - 42.8
   * - 2: as 1, rppd 4.6 kohm (9 um) in place of 3.6 kohm
     -
     - 0.84, 101.5
     - 1.26, 90.1
     - 42.4
   * - 3: as 1, gate nMOS 0.15/1.2 um in place of 0.15/0.8 um
     -
     - 0.66, 97.4
     - 1.30, 84.7
     - 50.3
   * - 4: as 1, inverter 1.0/0.5 um (kept)
     - 0.23, 103.3
     - 0.36, 99.6
     - 0.76, 87.9 (1 locked point)
     - 55.1
   * - 5: as 4, gate nMOS 0.15/1.2 um
     -
     - 0.14, 91.2
     - 0.77, 79.6
     - 61.0
   * - 6: as 1, inverter 0.8/0.4 um
     -
     - 0.46, 91.8
     - 0.30, 81.4
     - 48.7

A weaker inverter bends the top down, more at cold, so the bow that grows
at hot is cancelled at one temperature only: attempt 4 meets the limit at
0 and 27 C and misses it by 0.26% of span at 105 C, and attempt 6 meets it
at 105 C with a concave curve at 27 C. More degeneration (attempt 2) made
the curve more convex, as the rppd also slows the falling edge through the
gate nMOS. Attempt 4 was kept for its span, which every other attempt
lowers further. The limit stays missed at 105 C after these attempts, and
the span misses 100 MHz at 105 C: both are listed as open, with the corner
figures below.

Tuning curve at the corners
---------------------------

The tune bench on the kept circuit (attempt 4 above) at each corner and
at the two supply crossings (outside CI). Lowest to highest frequency and span in MHz, linearity in % of span:

.. list-table::
   :header-rows: 1

   * - Point
     - lowest to highest (MHz)
     - span (MHz)
     - linearity (% of span)
     - locked points
     - note
   * - tt, 1.2 V, 0 C
     - 24.2-127.6
     - 103.4
     - 0.25
     - 0
     - 
   * - tt, 1.2 V, 105 C
     - 29.5-117.4
     - 87.9
     - 0.78
     - 1
     - 
   * - slow, 1.08 V, 0 C
     - 18.8-96.2
     - 77.4
     - 1.10
     - 0
     - 
   * - slow, 1.08 V, 105 C
     - 23.2-91.5
     - 68.3
     - 0.42
     - 0
     - 
   * - fast, 1.32 V, 0 C
     - 31.2-156.0
     - 124.8
     - 1.30
     - 0
     - 
   * - fast, 1.32 V, 105 C
     - 36.6-140.4
     - 103.8
     - 1.02
     - 0
     - 
   * - ss, 1.32 V, 0 C (crossing)
     - 15.0-106.9
     - 91.8
     - 0.24
     - 0
     - below the 15.6 MHz at which an early read wraps
   * - ss, 1.32 V, 105 C (crossing)
     - 21.2-97.4
     - 76.2
     - 0.99
     - 0
     - before the run-length change
   * - ff, 1.08 V, 0 C (crossing)
     - 35.7-151.8
     - 116.1
     - 0.87
     - 0
     - 
   * - ff, 1.08 V, 105 C (crossing)
     - 38.3-139.2
     - 100.9
     - 0.23
     - 0
     - 

The six corner points are from ``signoff run`` in ``.ci/run`` on a clean
clone of commit 881b558, 2026-12-23; the crossings from ``signoff sim ...
tune --corner slow`` (or fast) with ``--at vdd=1.32`` and ``--at vdd=1.08``.
The runs of attempt 4 and the first corner runs, before the run-length
change, read 0.01 to 0.05% of span apart, from fewer periods. Linearity
meets the limit at four of the ten points, span at five. At ss and 1.32 V the
bottom falls to 15.0 MHz: the drive is held to the pMOS threshold, so the
current at vin = 0.5 V does not grow with the supply while the swing does.
The top at fast and 0 C is 156.0 MHz, well inside the 218.75 MHz at which a
late read wraps, so the spread has room to move up at slow.

Failures met:

* The tune bench's run length assumed at least 21 MHz at vin = 0.5 V; slow
  at 0 C runs at 18.8 MHz there and left three whole periods where the
  post script needs four, so the run gave no value. The run length now
  follows a line from 15.6 MHz, the frequency below which an early read
  wraps the phase (DR6).

Whole-circuit CPU time
----------------------

Scratch runs of the whole circuit with the logic in d_cosim, tt, 27 C,
vin = 0.5 V, 0.6 us, one thread, comparators without the kickback copies
(the signoff header's options with one line changed):

.. list-table::
   :header-rows: 1

   * - Options
     - time points (rejected)
     - CPU (s)
     - result against reltol 1e-4
   * - reltol 1e-4, step limit 50 ps
     - 46302 (11219)
     - 472.9
     -
   * - reltol 1e-3, step limit 50 ps
     - 22155 (2899)
     - 226.0
     - same sum of phase advance over the 80 clocks after release (713),
       10 of 150 single-clock advances moved, power 0.23384 against
       0.23383 mW
   * - reltol 1e-3, no step limit
     - 18159 (4340)
     - 164.4
     - sum 715 against 713 (0.28%), 30 of 150 advances moved: not taken
   * - reltol 1e-3, step limit 50 ps, trtol 15
     - 22155 (2899)
     - 187.5
     - the same time points as at trtol 7, so trtol is not what limits the step
   * - reltol 1e-4 from the header, ``.options reltol=1e-3`` in the deck
     - 22155 (2899)
     - 227.6
     - identical to the run above, so a deck's own option line wins

The analog top alone took about 170 s for 0.8 us; the eight bridges to the
logic, with no co-simulation, raised that to 290 to 330 s, from more time
points near the comparator edges. The wakeup and sine_tt decks set reltol
to 1e-3. The tune bench kept 1e-4 and a 50 ps step limit, since a 100 ps
limit read 0.25% of span off (above). The next section changes both.

Bench CPU time
--------------

The machines' nominal size is 2 cores, so CI's total CPU time binds. We
timed one wakeup run (tt, vin = 0.5 V, 1.5 us, ring running from 266 ns) and
one tune run (tt, 0 and 105 C) with each integration setting, all from
``signoff sim`` on frozen copies of the circuit of commit 9cc9fed, one
thread each with eight runs sharing eight cores. CPU is the run's wall time
on its own core (schematic):

.. list-table::
   :header-rows: 1

   * - Setting
     - wakeup CPU (s)
     - wakeup figures
     - tune CPU a run (s)
     - tune figures against reltol 1e-4, gear, 50 ps
   * - reltol 1e-3, gear, 50 ps (wakeup as before); tune at reltol 1e-4
     - 629
     - 277.1 ns, settled 1.6488, first word 6754
     - 757
     - 24.21 to 127.57 MHz and 0.248% at 0 C, 29.49 to 117.35 MHz and 0.783% at 105 C
   * - reltol 1e-3, trapezoidal, 50 ps
     - 571
     - the same wake-up, settled advance and first word, 8 of 375
       single-clock advances moved, same sum
     - 466
     - largest shift 0.082 MHz (0.08% of span), linearity 0.232% and 0.774%
   * - reltol 1e-3, gear, 100 ps
     - 563
     - settled 1.6501, sum one state higher, 75 advances moved
     - 415
     - top 0.27 MHz high at 0 C (0.26% of span): not taken
   * - reltol 1e-3, trapezoidal, 100 ps
     - 470
     - settled 1.6494, same sum, 34 advances moved
     -
     -
   * - reltol 1e-3, gear, 50 ps (tune only)
     -
     -
     - 508
     - largest shift 0.073 MHz, linearity 0.245% and 0.784%

The whole-circuit decks now run at reltol 1e-3 with trapezoidal integration
and a 100 ps step limit (25% less CPU). The rows they hold are a wake-up
time, a first word within 1% of full scale, power and SNDR, which a 0.2%
shift of the ring frequency does not move. The same setting at slow
(vin = 0.9 V) and fast (vin = 0.5 V) ran without a time-step failure in
438 and 433 s, with wake-up 281.1 and 277.1 ns and first word 0.01% and
0.004%. The powerdown deck keeps the header's reltol with a 100 ps step
limit (0.6237 against 0.623 uA at fast, 94 s against 2.4 min). The tune
bench runs at reltol 1e-3 with trapezoidal integration and keeps its 50 ps
limit (38% less CPU), since its frequencies feed the linearity row.

This is far from the 2 CPU minutes a converting microsecond that the
budget asks for: the wakeup run still costs about 7 CPU minutes a simulated
microsecond. The next cuts are the comparators' device count (464 of about
595 devices), the bridges' extra time points near the comparator edges, and
the tune bench's run length, none of them made yet.

The tune bench's run length came next. Each input now runs 30 ns after
release and then four periods of the 85% floor line instead of six, and
the periods are counted from the first rising edge after that (at least
three whole periods). ``signoff sim signoff/ikaringmod.toml tune --corner
tt --at temp=0`` took 380 s against 466 s (eight other runs on the eight
cores), with 24.22 to 127.75 MHz and 0.253% of span against 24.22 to
127.49 MHz and 0.232% (schematic). The top moved by 0.25% of span because
five periods average less of the beat against the clock than eight, which
is well inside the linearity row's margin at this point but not a saving
worth more. The run still costs about 4.7 CPU minutes a simulated
microsecond of the ring assembly, so the next cut is the comparators'.

The wakeup bench now stops at 1.1 us, after the first valid word and the
one after it, and judges the first word against that one instead of the
mean of two (the run had gone on to 1.5 us for the second). At tt and
vin = 0.9 V (``signoff sim ... wakeup --corner tt --at vin=0.9``) it took
421 s with wake-up 281.1 ns, first word 0%, power 0.2521 mW, the same
figures as the CI run of 1a4df79 (281.1 ns, 0%, 0.252 mW).

The same run reports the decision phases at each input. The sampled
decisions at one input are too few (9 to 72) to place 16 transitions, so
the bench takes, at each input, the ring phase at which each comparator's
input difference crosses zero, which is where a comparator without offset
decides, and holds the worst input's distance from the 22.5 degree grid as
a row (decision_phases, at most 11.25 degrees; the row now counts the sampled
decisions instead, section 'Decision rows'). At tt and 0 C the interpolated
crossings lie 10 degrees early at 24.2 MHz and move onto the grid as the
frequency rises (5.26 degrees off at vin = 0.5 V, 0.89 at 0.9 V), which is the
edge overlap that FC3 found. The pooled fit to the sampled decisions, with the
comparators' own offsets and pair weights in it, is still printed
(decision_dev_sampled_deg, 6.43 degrees).

Whole circuit
-------------

Whole-circuit runs of the kept circuit with the logic in d_cosim,
``signoff sim ... wakeup`` at each corner, ``sine_tt`` at tt and
``powerdown`` at fast (schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - wake-up (ns)
     - first word (% of full scale)
     - settled advance (states a clock)
     - power (mW)
   * - tt, vin = 0.5 V
     - 277.1
     - 0.002
     - 1.649
     - 0.208
   * - tt, vin = 0.9 V
     - 281.1
     - 0
     - 8.000
     - 0.251
   * - slow, vin = 0.5 V
     - 269.1
     - 0.042
     - 1.200
     - 0.147
   * - slow, vin = 0.9 V
     - 281.1
     - 0.002
     - 6.164
     - 0.169
   * - fast, vin = 0.5 V
     - 277.1
     - 0.002
     - 2.341
     - 0.316
   * - fast, vin = 0.9 V
     - 285.1
     - 0.006
     - 8.993
     - 0.372

At tt and vin = 0.9 V the settled advance is exactly 8 states a clock: the
ring, at 125.3 MHz there in the tune run at 27 C, is held at 125 MHz by
what is left of the kickback. The -3 dBFS 500 kHz sine at tt gave 32 valid
words with an amplitude of 8734 counts and an SNDR of 52.26 dB by a
three-parameter sine fit, at 0.230 mW, in 76 CPU minutes. The scratch
estimate from the tune curve at 27 C (attempt 4 above) was 55 dB. Power-down
current at fast is 0.623 uA from a transient with enable low.

Failures met:

* The first sine runs, at reltol 1e-4 and at 1e-3, did not finish within
  the bench's 60 minutes (earlier circuit). The deck now runs at 1e-3 and
  sets 150 minutes.
* The first wakeup run at vin = 0.9 V ran out of its 20 minutes; it sets
  40 minutes.

Measurement code
----------------

Failures met:

* The FFT SNDR left out the noise in the bins it excludes around the tone
  and at DC, and the sine fit divided the residual by N rather than N - 3,
  so both read high on a short record (FL6). The excluded bins are now
  counted at the mean noise density of the rest, and each fit divides by
  its degrees of freedom. tests/test_measure.py averages known-SNR records
  over 400 trials at 32, 128 and 256 words.
* Several functions accepted a nan or a negative length and returned a
  number (FL7). Every scalar argument is now checked and fails with the
  module's own error.

Decision rows
~~~~~~~~~~~~~

The tune bench judges the comparators by the decisions they sample. At each
rising edge of clk_sa inside the measured periods the post script takes the
ring phase (0 deg where phi0 rises through mid-supply) and the eight
outputs, read 1.9 ns later. Comparator k (0 to 3) should read 1 from k x 45
deg and comparator 4 + s from s x 45 + 22.5 deg, each for 180 deg. A
decision that differs from this ideal code while the phase lies more than
11.25 deg (half a state) from that comparator's nearest ideal transition is
a decision error, and row decision_phases holds the count over the nine
inputs at zero. One input gives only 16 to 73 samples at tt, too few to
place 16 transitions, so we count errors instead of fitting phases. The
input crossings (decision_dev_deg) and the sampled phases pooled over the
nine inputs are still printed, because they show how the phases move with
frequency.

Row undecided_samples adds two counts. A sample is missed at the latch when
both outputs of the double-tail latch (out_p and out_n of every comparator)
are below mid-supply at the falling clock edge, 2 ns after the clock
source's rising edge, where the logic captures. The SR latch behind them
holds its last value when the latch does not fire, so q alone never shows
such a miss. The second count is of outputs between 30% and 70% of the
supply when the bench reads them. tests/test_tune_bench.py runs the post
script on synthetic records with a late comparator, a latch that never fires
and a missing file.

``signoff sim signoff/ikaringmod.toml tune --corner tt --at temp=0 -j 1
--out runs/tune_tt0`` was run once on the schematic ring with the drawn
wiring as its estimates. It took 415 s of one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0 C, schematic
   * - decision_dev_deg (input crossings, the former row, at most 11.25)
     - 11.5
   * - decision_dev_sampled_deg (pooled samples)
     - 10.2
   * - decision_mismatches (pooled samples)
     - 6
   * - decision_errors (row decision_phases, at most 0)
     - 15
   * - undecided at q
     - 0
   * - undecided at the latch
     - 0
   * - undecided_samples (at most 0)
     - 0
   * - fmin, fmax, span (MHz)
     - 16.9, 92.6, 75.7
   * - linearity (% of span)
     - 0.66

The errors fall at every input but 0.65, 0.80 and 0.85 V (6, 3, 1, 0, 1, 2,
0, 0 and 2 from 0.50 to 0.90 V) and come from comparators 5 (4 errors) and 6
(11) alone. Fitted to the 295 pooled samples, comparator 0 turns to 1 at 0.8
deg and the comparators' transitions come in the order of the ideal code,
which confirms the sign and the assignment. The phases are not evenly
spaced. At 0.5 V the stage that drives phi3 and phi7 (24 fF of wiring
against 8.6 fF) takes about 57 deg against 40 to 42 deg for the others, so
phi2 rises about 9 deg early. Comparators 5 and 6 both take the phi2 pair,
and their sampled transitions lie 14 to 18 deg early (rising at 49.9 and
94.7 deg against 67.5 and 112.5 deg), earlier than their input crossings
(51.8 to 60.6 and 92.8 to 102.9 deg over the nine inputs). Comparator 2
turns at 78.2 deg, 11.8 deg early, but only 0.55 deg of that lies beyond
half a state and no sample fell there. Neither the other corners nor 105 C
were run with these rows.

Ring tuning map
---------------

The map bench runs the ring assembly with vtp from an ideal DC source on a
grid of input and vtp, so that any tuning law vtp(vin) can be judged on the
map without more runs. The assembly is the one of the analog top: the ring,
the eight clocked comparators, the clock buffer, the 1 pF input bypass and
the estimated wire loads, with vin through 1 kohm and the clock through
100 ohm from real edges. The bias cell and the complement generator sit in
the same deck on the same vin node, driving only their own output
(``vtp_cg``), so their operating point is read at each input and their load
on vin is as in the product.

Bench
~~~~~

``bench/map.sp`` takes one input as a deck parameter (``vin``) and steps
vtp upward from ``vtp_low`` (0.15 V) in 50 mV steps up to vdd less 0.25 V.
Each vtp starts from its own operating point with the ring in reset, as in
the tune bench. A run must hold five rising edges of phi0 after release
(one of start-up, then three whole periods), so the run length of each
point is sized for seven periods at the frequency the two points before it
predict (the last fall repeated), and doubled when it falls short. The
column ends with the first run at full length (280 ns) below about 22 MHz,
or with the first point below ``band_base + band_slope (vin - 0.5 V)``
(20 MHz and 150 MHz/V). A law with fmin of 20 MHz or more needs the points
below that band only if its span is under about 60 MHz, and they are the
longest runs of a column. The deck counts edges on the samples, taking the
fewer of the rises through half the supply and the falls through 30% of
it, because kickback dips on the slow edges cross a single level twice.
The counts are rounded, since a count just under six once dropped a point
while the column went on, and map.py then refused the whole column.

``bench/map.py`` measures each point with ``tuning.whole_periods`` (one
edge skipped, at least three periods), prints the column as a table with
the CPU time of each point, and writes ``map.csv`` in the run folder. A
column ends at the first point that does not hold three periods: ``below``
when that run was at full length, ``short`` otherwise (a run sized from a
misled edge count, which says nothing about the range).

The bench is the row-less ``[[bench]] map`` in ``signoff/ikaringmod.toml``,
so ``signoff run`` leaves it out. ``make map`` runs it at the four slow and
fast points, each input its own run (``--corner slow,fast --at temp=0,105
--at vin=...``), and then the fit:

.. code-block:: sh

   make map                                  # nine columns, 0.5 to 0.9 V
   make map MAP_VINS=0.5,0.6,0.7,0.8,0.9     # five columns, as run here
   make map MAP_CONFIG=runs/NAME/scratch.toml MAP_OUT=runs/NAME/map   # a candidate ring

Fit
~~~

``python/ikaringmod/ring_map.py`` reads the ``map.csv`` files, groups them
by corner point, and interpolates the frequency along vtp in each column
with a monotonic cubic (PCHIP). A column whose frequency does not fall as
vtp rises is an error. It then judges every affine law vtp = a - k vin
(k in steps of 0.005, a in steps of 1 mV) that stays within the measured
columns, at or above the vtp floor (0.15 V at 0 C, 0.18 V at 105 C), with
fmin at least 20 MHz and fmax at most 200 MHz. At each point it reports the
widest span at 0.5% of span and the best linearity at 100 MHz of span or
more. Linearity is the largest deviation from the least-squares line over
the input columns, in % of span; the chosen laws are measured again with
``tuning.linearity``. Over several points it searches the common law

   vtp = vdd - s Vrep - delta - k0 (1 + tc T) (vin - 0.5 V)

over s (0.6 to 1.6), delta, k0 (0.4 to 2.0) and tc (within +-3000 ppm/K),
with Vrep = vdd - v(replica) of the complement generator at that point.
The screen passes a law that is within 0.5% and 200 MHz at every point and
gives at least 110 MHz of span at both slow points. Failing that, the fit
gives the law with the widest smallest span at 0.5% and the law with the
best worst linearity at 110 and at 100 MHz of slow span.

Present ring, schematic
~~~~~~~~~~~~~~~~~~~~~~~

Mapped at the four slow and fast points with five input columns (0.5 to
0.9 V), 20 runs of ``signoff sim signoff/ikaringmod.toml map`` one column
each (runs/map/present/, fit in runs/map/present/fit.txt). Floor 0.15 V at
0 C and 0.18 V at 105 C:

| Point | widest span at 0.5% | best linearity at 100 MHz | design review |
|---|---|---|---|
| slow 0 C | 70.5 MHz | no 100 MHz span (at most 75) | 64.9 MHz / at most 72 |
| slow 105 C | 76.1 MHz | no 100 MHz span (at most 76) | 78.1 MHz / at most 78 |
| fast 0 C | 139.1 MHz | 0.41% | none / 0.54% |
| fast 105 C | 48.8 MHz | 0.75% | none / 0.93% |

With the review's floor of 0.18 V at slow 0 C: 70.5 MHz and at most 71 MHz.
The map reproduces CI's tune figures at the complement generator's own vtp:
36.4 and 140.3 MHz at fast 105 C (CI 36.6 and 140.4), 96.1 MHz at slow 0 C
and 0.9 V (CI 96.2). The conclusion of the review stands: no law gives
100 MHz of span at slow, and fast at 105 C stays above 0.5% at 100 MHz.
The widest-span figures differ from the review's by up to 5.6 MHz; with
50 mV vtp steps a leave-one-out check at 100 mV gaps gives 0.15 MHz median
and up to 0.96 MHz of interpolation error, so the 0.5% figures carry about
0.1% of span of interpolation uncertainty.

CPU: 12 to 100 s a grid point (about 25 s median, most at the bottom of the
range), 270 to 500 s a column, about 120 CPU minutes for the four points.

Failures met: trapezoidal integration stopped with "timestep too small" at
fast 105 C, vin 0.6 V, vtp 0.75 V and at fast 0 C, vin 0.6 V, vtp 0.4 V;
both columns were rerun on a grid offset by 25 mV (vtp_low 0.175 V), the
failed runs are kept in runs/map/failed/. The deck's edge count was first
misled by kickback dips, which ended columns early or made runs too short;
the count now takes the fewer of two level crossings and wants six edges,
and map.py leaves a too-short point out ("short") instead of ending the
column. Columns launched before these changes have gaps at the bottom
(posts were rerun by hand with the final map.py).


Fit changes
~~~~~~~~~~~

The common law is searched on the tables' grids, which round k to the
nearest 0.005, and is then measured at its own k. A law that leaves a map,
goes under the vtp floor or out of 20 to 200 MHz when measured exactly is
skipped and the next best one taken (tests/test_ring_map.py builds such a
case). Before, the fit stopped with "leaves the map". The screen is judged
on the exact figures. ``--scaled-supply`` fits the law
vtp = s (vdd - Vrep) - delta - k (vin - 0.5 V), which is what the complement generator gives when it
weights the replica's gate by s, so a law found this way can be built
without a separate supply term.

The map table gave a law between grid points the figures of its nearest
grid law, so the common-law search could not tell the two apart: with the
search order reversed it returned a law with 106 MHz of span where
108 MHz was reachable (a test on a narrow synthetic band whose best law
lies at k = 0.815). The lookup now interpolates between the grid laws
round a law, and gives nan off the grid or next to a nan. The common laws
recorded above were found with the nearest-law lookup, and the maps were
not run again after the change.

Map cost
~~~~~~~~

The band and the predicted run length were checked on the falling-edge
candidate below at slow, 0 C and vin = 0.6 V (runs/ring/deckcheck/). The
eight points both decks measured agree within 0.2 MHz, and the predicted
lengths needed 9 runs instead of 12 (no doubled run) and about 870 ns of
simulated time instead of 1410 ns.

| Deck | CPU a grid point | CPU a column | Four points, five columns |
|---|---|---|---|
| first map (runs/map/present) | about 25 s (12 to 100 s) | 270 to 500 s | about 120 min |
| band only (candidate 1) | 32 s | 433 s | 144 min |
| band and predicted length (candidates 2 and 3) | 18 to 19 s | 260 to 275 s | about 90 min |

CPU is the user time of each ``signoff sim`` from ``/usr/bin/time``. The
falling-edge rings run further up in frequency, so their columns hold more
points than the first cut's. The figure that ngspice prints as analysis
time is elapsed time, so it reads high on a loaded machine.

Candidates
~~~~~~~~~~

Each candidate was mapped at the four slow and fast points with five
columns (0.5 to 0.9 V), from a scratch configuration whose ``schematic``
points at runs/ring/candN/. Figures are from the schematic; each cell gives
the widest span at 0.5% of span and the best linearity at 100 MHz of span,
k and offset chosen for that point alone.

| Ring | slow 0 C | slow 105 C | fast 0 C | fast 105 C |
|---|---|---|---|---|
| 1: falling-edge path 0.3/0.5 um, half gate rppd | 60.6 MHz / 1.34% | 64.6 MHz / 1.61% | 99.3 MHz / 0.52% | 132.9 MHz / 0.18% |
| 2: falling-edge path 0.6/0.25 um, no gate rppd | 101.5 MHz / 0.50% | 106.2 MHz / 0.42% | none / 1.67% | none / 0.79% |
| 3: as 2, gate nMOS removed | 75.6 MHz / 0.75% | 107.9 MHz / 0.42% | 105.9 MHz / 0.45% | 103.7 MHz / 0.42% |

Ring 1 tops out at about 167 MHz at slow with vtp at its floor, so its slow
curve bends over inside the span. The stronger path of ring 2 lifts the
slow top to about 240 MHz and straightens slow, but at fast and 0 C the
gate nMOS's share grows with vin (up to 25 MHz at vtp = 0.9 V between the
0.5 and 0.9 V columns) and bows the curve. Ring 3 drops that nMOS, so vin
no longer reaches the ring and every column of a point is the same curve
(within 0.1 MHz at fast, 0 C and between the 0.5 and 0.9 V columns at
slow, 0 C and fast, 105 C). For ring 3, therefore, only the 0.5 and 0.9 V
columns were run at slow 0 C and fast 105 C and the 0.5, 0.7 and 0.9 V
columns at slow 105 C, and the missing columns are copies of the 0.5 V one
(runs/ring/cand3/filled/). Before ring 2, one-column probes at slow and
105 C (runs/ring/probe/) compared a stronger path, the stronger path
without rppd and the stronger path with a wider gate nMOS. The second
gave the straightest slow curve.

Best common laws, with tc held at zero (a k that moves with temperature
also moves the generator's gain on the replica, see below):

| Ring | Law | slow 0 C | slow 105 C | fast 0 C | fast 105 C |
|---|---|---|---|---|---|
| 1 | s 0.94 on vdd - Vrep, delta 0.014 V, k 0.47, worst 0.99% | 81.9 MHz, 0.99% | 71.7 MHz, 0.98% | 75.3 to 199.5 MHz, 0.83% | 104.2 MHz, 0.25% |
| 2 | none within 3% at every point (k from 0.4) | | | | |
| 3 | s 1.06 on vdd - Vrep, delta 0.100 V, k 0.26, worst 0.49% | 65.0 MHz, 0.49% | 55.5 MHz, 0.25% | 93.9 to 197.8 MHz, 0.49% | 85.8 MHz, 0.30% |

No candidate passes the screen. The fast ring is 1.6 to 1.9 times as steep
in vtp as the slow one, so one k that keeps fast at 0 C under 200 MHz
leaves slow with 55 to 80 MHz of span. Linearity comes first, so ring 3
and its 0.5% law are taken. The law's fmin at slow is 57 MHz, so span
could still be bought by letting slow go lower if fast at 0 C could go
lower too, which its bend below about 90 MHz prevents. The fits are in
runs/ring/candN/fit*.txt; the tc = 0 search with k from 0.1 was run by
hand (``fit_common`` with ``scaled_supply=True``).

A temperature coefficient in k (the unrestricted fit asks for about
+1500 ppm/K) was not built. From rhigh in R1 it would also move k by -9%
at wcs and +13% at bcs, since rhigh spreads 25% against 10% for rppd, and
either way the gain on the centre, 1 + k, moves with k, which shifts the
replica's weight by about 6% over the range.

Best candidate and its law
~~~~~~~~~~~~~~~~~~~~~~~~~~

Ring 3 went to the six-point tune (ip/ikaringmod_ring.sp and
ip/ikaringmod_cg.sp at commit f4bc168): the gated inverter as before, a 4/0.13 um
tuning pMOS straight from the inverter to the output, and a 0.6/0.25 um
falling-edge nMOS from the output, gated by the half stage's input, in
series with a 1.2/0.13 um nMOS switched by run. The vtn port stays but
reaches no device. The complement generator gave
vtp = 1.06 (vdd - Vrep) - 0.10 V - 0.26 (vtn - 0.5 V). R2 is 13 kohm, and the centre divider weights
the replica by 0.841 and vref by 0.034 (ra is now 1.76 Mohm of rppd, about
3.4 mm at 0.5 um, which rhigh would shorten by five).

Tune at six points
~~~~~~~~~~~~~~~~~~

Tune bench with the real complement generator on the schematic, commit
f4bc168, ``signoff sim signoff/ikaringmod.toml tune --corner tt,slow,fast
--at temp=0,105 -j 4 --out runs/ring/tune6`` (3804 CPU seconds for the six
runs, about 10.6 minutes a run):

| Point | fmin (MHz) | fmax (MHz) | Span (MHz) | Linearity (% of span) |
|---|---|---|---|---|
| tt, 0 C | 65.9 | 145.8 | 79.9 | 0.92 |
| tt, 105 C | 63.1 | 128.6 | 65.5 | 0.80 |
| slow, 0 C | 53.4 | 116.5 | 63.1 | 0.54 |
| slow, 105 C | 54.7 | 107.8 | 53.1 | 0.43 |
| fast, 0 C | 82.2 | 181.4 | 99.1 | 1.19 |
| fast, 105 C | 69.6 | 146.6 | 77.0 | 1.55 |

The ss, 1.32 V and 0 C crossing (``--corner slow --at vdd=1.32 --at
temp=0``, runs/ring/tune_ss132, 645 CPU seconds) runs from 58.1 to
133.1 MHz, 74.9 MHz of span at 1.11%. No point locked.

The figures miss the map's, because the generator does not give the law
it was set to. Its operating point (cg_loop, runs/ring/final/cg_loop, 12
points in 27 CPU seconds) puts vtp at vin = 0.5 V above the law by 5 mV at
slow and 0 C, 17 mV at slow and 105 C, 13 mV at fast and 0 C and 46 mV at
fast and 105 C, so fast runs lower on its curve, where it bends. The
smaller rb also loads the replica more than in the map, which is one cause.
tt was never mapped, and it bows up by 0.8 to 0.9%. Phase margin is 71.6
to 86.9 deg, but the loop gain at fast and 105 C is 35.6 dB at vin = 0.9 V
and 36.1 dB at 0.5 V, where vtp sits at 0.90 to 1.00 V. The next steps are
a generator that holds the law within a few millivolts at every point (the
offset measured on the real generator at each corner point, not
taken from the map's replica), and a map at tt before the law is fixed.

The first cut's ring and complement generator therefore stay. At the worst
point they do better on all three tuning rows (linearity 0.23 to 1.28% of
span against 0.43 to 1.55%, span 68.3 to 124.8 MHz against 53.1 to
99.1 MHz), and ring 3's law also missed cg_loop_gain at fast and 105 C.
Ring 3 was the third recorded attempt, so tuning_linearity and ring_span
stay listed with the first cut's figures, and the ring that is drawn is the
first cut's.

Drawn ring
----------

The ring is drawn by ``layout/ikaringmod_ring.py``, a KLayout script that
places the kit's SG13_dev PCells and draws every wire itself. ``make
layout`` writes the GDS to build/layout/, and ``make layout-png`` the
picture below. The device sizes are kept in one table at the top of the
script, matching ``ip/ikaringmod_ring.sp``, so the drawn ring has every
device of the charging and falling paths and the gate rppd 1.6 times the
first cut's width. The script reads each device's outline, strips and
gates back from its PCell and places the rows, columns, contacts and
tracks from them, so a later change of size in the table moves them too.
The four-finger tuning pMOS comes out of extraction as four devices, which
LVS merges into the schematic's one. The same floorplan was drawn first for
devices 2.4 times the first cut's widths, and that drawing (the 2.4
drawing below) is kept short under The earlier drawings.

.. image:: ikaringmod_ring.png
   :width: 800

Floorplan
~~~~~~~~~

One stage cell is placed four times at a pitch of 9.3 um, all in one
orientation, with stage k at position 3 - k from the left. Its two halves
are one cell, placed as drawn and mirrored about the stage's centre line.
Each half is folded into an nMOS row next to the centre line and a pMOS row
outside it, in four columns:

.. list-table::
   :header-rows: 1

   * - Column, from the left
     - pMOS row
     - nMOS row
   * - input pair
     - run and input pMOS, well tap above
     - run and input nMOS
   * - gate resistor
     - the rppd, standing across both rows
     -
   * - tuning gate
     - tuning pMOS, four fingers
     - tuning nMOS, its source in line with the pMOS's first strip
   * - reset pair
     - reset pMOS, well tap above
     - reset nMOS

The columns follow each other at the 2.4 drawing's spacings, so the
narrower rppd (0.8 um) brings the pitch down from 9.7 um. The pitch itself
is set by the kit's ntap, which draws nBuLay. The reset column's tap must
lie 1.5 um from the next stage's input-pair tap (NBL.b), and it sits left,
over the reset pMOS, to keep the pitch short.

One poly line drives both input gates and is contacted below the nMOS row,
next to the input track. The x node runs up the input pair's drain strips
to the rppd's upper head, and the gate node runs from its lower head along
Metal1 to the tuning sources. A Metal2 spine joins the tuning and reset
drains to the output track. The Metal3 tracks of the upper half are:

.. list-table::
   :header-rows: 1

   * - Track
     - Height from the centre line (um)
     - Length
   * - vss
     - 0 (shared by the halves) and 1.75
     - full pitch
   * - stage input
     - 1.0
     - from the input riser to the input gates
   * - vtn, run, runb
     - 2.32, 3.16, 3.74
     - full pitch
   * - stage output
     - 6.05
     - from the output spine to the output riser
   * - vtp, vdd
     - 6.65, 7.30
     - full pitch

The rows are as tall as their devices (0.8 um of nMOS, 1.6 um of pMOS), and
the output track sits on the tuning pMOS's gate contact just above them.
The height of a half is set by the rppd, whose 7 um body and heads reach
8.13 um from the centre line with its lower head as close to the mirrored
half's as poly spacing allows. The rows and tracks below it would fit in
0.8 um less, so the full-pitch tracks are spread into that room, at the 2.4
drawing's distances from each other, to keep their coupling down (see
Failures met). The well taps end 0.09 um below the rppd's top.

The full-pitch tracks abut from stage to stage, so the tuning lines reach
every stage alike. The two halves' copies of each are joined on Metal4 at
the left end of the ring, beside the run buffer. The latch pair sits on the
centre line under the input tracks, its two devices turned half a turn
from each other and 2.94 um apart, and connects to the stage's inputs.
Each stage cell therefore holds the latch of the stage before it, and the
first stage's holds the last stage's, which LVS sees as the same circuit. A
substrate tap on the centre line, between the tuning and reset columns,
serves both halves. Each reset gate ends on a Metal2 stub across two
tracks, and the top cell picks one with a Via2, so stage 2 starts low on
side a with the same stage cell.

Every hop leaves its stage's output track on a Metal4 riser 9.1 um from the
stage's left edge, runs on Metal5 and comes down to the next stage's input
track a pitch and 1.2 um further left. With stage k at position 3 - k, the
three hops between neighbours run back over two pitches and the 1.2 um
stagger (19.8 um of Metal5), and the crossover from position 0 to position
3 runs forward over two pitches less the stagger (17.4 um). Every Metal5
run lies between the input and output tracks, so its two risers add up to
the same 5.05 um wherever it runs. The crossover leaves each half of the
last stage on its own side, crosses the centre line on a Metal4 jog and
arrives on the other side. The jogs add 3.0 um of Metal4 to each crossover
phase, against the 2.4 um of Metal5 that its shorter run saves. They carry
opposite phases, so they are 2 um apart (11.6 and 13.6 um from the left
edge of position 0). The five Metal5 heights divide the room between the
input and output tracks evenly, in an order that lets each hop run beside
the others for about the same length:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Side a
     - Side b
   * - 5.54
     - stage 1 to 2 (phi5)
     - phi1
   * - 4.54
     - stage 0 to 1 (phi0)
     - phi4
   * - 3.52
     - crossover, leaving (phi7)
     - crossover, leaving (phi3)
   * - 2.51
     - stage 2 to 3 (phi2)
     - phi6
   * - 1.50
     - crossover, arriving (phi3)
     - crossover, arriving (phi7)

The run buffer sits left of the joins with its own taps. Every port is
labelled on Metal3 (30/25) in the top cell, the phases on their output
tracks. The cell is 46.80 by 16.26 um (761.0 um2).

Wiring
~~~~~~

``signoff extract signoff/ikaringmod_ring.toml`` gives these wiring
capacitances (C only, every coupling capacitor counted on both its nets,
device junctions from the drawn areas):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - phi0, phi4
     - 7.08, 7.09
   * - phi1, phi5
     - 7.15, 7.14
   * - phi2, phi6
     - 7.18, 7.36
   * - phi3, phi7 (the crossover)
     - 7.34, 7.32
   * - vtn, vtp
     - 29.81, 28.12
   * - run, runb
     - 33.60, 28.20
   * - vdd, vss
     - 36.02, 68.05
   * - x nodes, gate nodes
     - 1.18 to 1.19, 2.48 to 2.50
   * - input pairs' inner nodes (n1, p1)
     - 0.21, 0.39 to 0.40
   * - rppd bodies (floating in the netlist)
     - 1.36 to 1.39

The largest phase carries 1.038 times the smallest. About 2.3 fF of each
phase goes to vss, 1.0 fF to its stage's gate node and 0.75 fF to vtp, and
the rest to run, runb, vdd and the neighbouring hops (0.2 to 0.8 fF between
neighbouring Metal5 runs). phi3 and phi7 share 0.51 fF. Every net listed
carries less than on the 2.4 drawing, the phases 0.3 to 0.5 fF less.
The tuning nMOS and the latch devices (0.24 um wide) get 0.3 um contact
pads from the PCell, so each of their junctions is 0.107 um2 with 1.34 um
of perimeter, and the schematic carries the same.

Ring bench and sign-off
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ikaringmod_ring.toml -j 2`` runs the kit's DRC and
LVS with the port order checked, the crossover fault, and the bench's rows
at three corners and two temperatures. The bench, ``bench/ring.sp``,
drives the extracted ring from the schematic bias and complement generator
through the 1 kohm sources of the tune bench, with the 1 pF input bypass,
and loads each phase with 17.7 fF, which is four comparator gates of
2.92 fF each and the 6 fF route. Each of the nine inputs starts from its
own operating point, and periods are counted from 25 ns after release. The
window holds four periods at 90% of a line from 20 MHz at 0.5 V rising by
180 MHz/V. The line lies at least 4% below the slow corner at both
temperatures (20.86 MHz at 0.5 V and 0 C is the closest), so each input
keeps four whole periods or more at every point.

Besides the tuning curve the bench prints two figures of the phases.
half_stage_spread_pct is the spread (largest less smallest, in % of their
mean) of the eight half-stage delays at the worst input. Each delay runs
from one phase's rising mid-supply crossing to the next phase's, averaged
over the measured periods. decision_dev_deg is the largest distance of
the 16 comparator input crossings from the 22.5 degree grid over the nine
inputs, found as the tune bench finds them. The project's row
decision_phases holds it to 11.25 deg.

Every check passes (verdict SIGNOFF PASS, extracted, 204 s of CPU and
108 s of wall time). ring_fmax_block is 179.02 MHz at most, at fast and
0 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - half_stage_spread_pct
     - decision_dev_deg
   * - tt 0 C
     - 26.68
     - 145.51
     - 118.83
     - 0.26
     - 1.82
     - 5.46
   * - tt 105 C
     - 33.34
     - 132.82
     - 99.48
     - 0.96
     - 1.51
     - 3.53
   * - slow 0 C
     - 20.86
     - 109.71
     - 88.85
     - 0.82
     - 1.51
     - 5.33
   * - slow 105 C
     - 26.17
     - 103.08
     - 76.90
     - 0.55
     - 1.16
     - 3.39
   * - fast 0 C
     - 34.57
     - 179.02
     - 144.45
     - 1.04
     - 1.67
     - 5.19
   * - fast 105 C
     - 41.70
     - 159.55
     - 117.85
     - 1.13
     - 1.53
     - 3.36

The ring now lies between 20.86 and 179.02 MHz at every corner point. Its
span is smaller than the 2.4 drawing's at every point. At slow it falls to
88.85 MHz (0 C) and 76.90 MHz (105 C), and at tt and 105 C to 99.48 MHz,
so this ring misses the 100 MHz span of the specification's tuning bounds
at those three points. This configuration holds no span row, and the
models configuration still simulates the ring's schematic.

The half-stage delays lie within 1.9% of each other at every point. At
vin = 0.5 V, phi0 and phi4, the phases with the least wiring, cross early
at every point, which shortens the delay into them and lengthens the one
out of them. The input crossings move furthest at vin = 0.5 V at every
point and come within 0.1 to 0.7 deg at 0.9 V. That is mostly the ring's
own waveform, since at low frequency the phases are nearly square and the
summed pairs cross away from midway. On the schematic the same bench gives
5.08 deg at tt and 0 C and half-stage delays within 0.01% (``signoff sim
signoff/ikaringmod_ring.toml ring --corner tt --at temp=0 --schematic``,
31.01 to 167.75 MHz), so at that point the drawn wiring adds about 0.4 deg
and slows the ring by 13 to 14%.

The supply crossings were run once each, outside the configuration's
rows, on the extracted ring. The ring stays inside 15.6 to 218.75 MHz at
both:

.. list-table::
   :header-rows: 1

   * - Crossing
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - half_stage_spread_pct
     - decision_dev_deg
   * - slow, 0 C, vdd = 1.32 V
     - 16.19
     - 122.09
     - 105.90
     - 0.24
     - 2.27
     - 7.28
   * - fast, 0 C, vdd = 1.08 V
     - 40.22
     - 173.33
     - 133.11
     - 0.69
     - 1.46
     - 3.95

They come from ``signoff sim signoff/ikaringmod_ring.toml ring --corner
slow --at temp=0 --at vdd=1.32 -j 1 --out runs/cross_ss`` and ``signoff sim
signoff/ikaringmod_ring.toml ring --corner fast --at temp=0 --at vdd=1.08
-j 1 --out runs/cross_ff``. At slow and 1.32 V the ring is slower at
vin = 0.5 V than at 1.08 V, and 16.19 MHz is 3.8% above the 15.6 MHz
early-read wrap. It is also below the window's line there, so that input
keeps only three whole periods.

Failures met
~~~~~~~~~~~~

* The tracks packed at the least Metal3 spacing (0.21 um apart) put
  48.68 fF on vtn, 39.41 fF on vtp and 52.89 fF on run, against 30.67,
  29.56 and 34.42 fF on the 2.4 drawing, mostly in coupling between
  neighbouring full-pitch tracks. Since the rppd sets the height of a half,
  the tracks were spread at the 2.4 drawing's distances, which costs no
  area and also lightened the phases from 7.36 to 7.65 fF to 7.08 to
  7.36 fF.
* DRC found M1.b in the run buffer. Its nMOS had been placed to end just
  under its gate pad on the run track, which raised it 0.2 um above the
  nMOS row, and the Metal1 from its substrate tap left a 0.035 um notch
  against the vss contact. The nMOS now stays on the nMOS row wherever its
  gate pad clears it.
* The old window (a line from 26 MHz at 0.5 V rising by 250 MHz/V) left
  two whole periods at slow, 105 C and vin = 0.8 V, where the ring runs at
  83.4 MHz, and the bench's post failed there. The line was lowered to the
  present one from the slow corner's run.

Layout fault
~~~~~~~~~~~~

``tests/faults/ring_crossover_exchanged.patch`` turns each crossover jog
back to its own side, the slip of writing side for -side, so the last
stage feeds the first without the inversion. It is planted by ``signoff run
signoff/ikaringmod_ring.toml`` (entry crossover_exchanged, built with
``make layout``) and caught by LVS, which finds the first stage's gate
resistors wired differently.

CPU
~~~

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - ``make layout`` (KLayout, PCells)
     - 3 s
   * - ``make layout-png``
     - 2 s
   * - DRC, kit deck
     - 8 to 10 s alone
   * - LVS and extraction
     - 1 s each
   * - ring bench, one corner and temperature (slow and the schematic at tt, alone)
     - 25 to 35 s
   * - ``signoff run signoff/ikaringmod_ring.toml -j 2``, whole
     - 204 s (108 s of wall time)
   * - the two supply crossings
     - 30 s each

The earlier drawings
~~~~~~~~~~~~~~~~~~~~

The first drawing, with the first cut's sizes, placed the four stages in a
row in signal order, each half one row of devices, at a pitch of 31.6 um
(137.4 by 19.7 um). Its crossover returned along the whole row, so phi3
and phi7 carried 24.0 fF of wiring against 8.6 fF on the other six, vtn
89.7 fF, vtp 64.9 fF and run 68.9 fF. On the ring bench it ran from
12.90 MHz (slow, 0 C) to 117.24 MHz (fast, 0 C), with 49.71 to 94.43 MHz
of span, about a quarter slower than its schematic. The tune bench on it
at tt put the input crossings 11.4 deg (0 C) and 12.4 deg (105 C) off the
grid. A candidate ring with a falling-edge path and no gate resistor,
drawn by the same script, carried 10.8 fF on each phase and 22.6 fF on the
crossover phases.

The present floorplan was first drawn for devices 2.4 times the first
cut's widths (48.40 by 17.68 um, 7.40 to 7.77 fF on the phases, 30.67 fF
on vtn and 29.56 fF on vtp). With that lighter wiring the ring reached
228.09 MHz at fast and 0 C, over ring_fmax_block's 225 MHz, with
27.70 MHz at slow and 0 C, so the widths were brought down to 1.6 times.
All three drawings are in the history of ``layout/ikaringmod_ring.py``.

The extracted ring in the models configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the ring was redrawn, the analog top carried the first drawing's
extracted wiring as its estimates (8.6 fF on each phase, 24.0 fF on phi3
and phi7, 89.7 fF on vtn and 64.9 fF on vtp), and the complement
generator's loop with those tuning-line loads kept a phase margin of 65.2
to 75.1 deg and a DC loop gain of 37.46 to 46.12 dB (``signoff sim
signoff/ikaringmod.toml cg_loop --corner tt,slow,fast --at temp=0,105
--at vin=0.5,0.9``, schematic with the drawn wiring, 12 points).

The ring now has its layout key in ``signoff/ikaringmod.toml``, so every
bench that includes it (tune, wakeup, sine_tt, powerdown, lock, map,
cg_loop) simulates the extracted ring at 1.6 times. The analog top keeps
estimates only for what lies outside the ring: 6 fF on each phase route to
its comparators, 15 fF on each comparator clock, and 5 fF on each tuning
line's route from the complement generator and the bypass to the ring.
The tune window counts from a line 10% under 20 MHz at 0.5 V rising by
180 MHz/V, below the ring bench's slowest corner.

The tune bench at six points on the extracted ring (``signoff sim
signoff/ikaringmod.toml tune --corner tt,slow,fast --at temp=0,105 -j 5``,
commit 763a287, 33 CPU minutes for the six runs on a shared machine):

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - input crossings off the grid (deg)
     - decision errors, undecided
   * - tt 0 C
     - 28.15
     - 151.67
     - 123.52
     - 0.29
     - 5.67
     - 0, 0
   * - tt 105 C
     - 34.89
     - 137.93
     - 103.05
     - 0.89
     - 3.61
     - 0, 0
   * - slow 0 C
     - 22.25
     - 115.85
     - 93.60
     - 0.88
     - 5.29
     - 0, 0
   * - slow 105 C
     - 27.81
     - 108.66
     - 80.85
     - 0.48
     - 3.64
     - 0, 0
   * - fast 0 C
     - 35.62
     - 183.64
     - 148.01
     - 1.00
     - 6.36
     - 0, 0
   * - fast 105 C
     - 43.10
     - 164.23
     - 121.13
     - 1.11
     - 3.50
     - 0, 0

The ring stays between 22.25 and 183.64 MHz, so ring_fmin is met and the
highest frequency keeps its 200 MHz design aim. No input locked to the
clock, and the gentlest crossing slope is 29.88 mV/deg at slow and 0 C and
22.86 mV/deg at slow and 105 C. The span is under 100 MHz at both slow
points and the linearity over 0.5% at four points, as on the schematic
before; those rows stay listed with the curve's shape (design review, RD5).

The complement generator's loop with the extracted ring as its load
(``signoff sim signoff/ikaringmod.toml cg_loop --corner tt,slow,fast --at
temp=0,105 --at vin=0.5,0.9``, 12 points): phase margin 66.07 to 75.6 deg,
DC loop gain 37.46 to 46.12 dB (lowest at slow, 105 C and vin = 0.9 V).

The wakeup bench at slow and vin = 0.5 V on the extracted ring (``signoff
sim signoff/ikaringmod.toml wakeup --corner slow --at vin=0.5``, 5.7 CPU
minutes): wake-up 277.1 ns, first word 0.008% of full scale, settled
advance 1.425 states a clock (22.3 MHz), analog power 0.145 mW.

Ring assembly with the changed comparators
------------------------------------------

The first cut's ring and complement generator with the comparators' clock
pair, shared pMOS copy drain and stage-edge cell (its doubled input devices
still written as m=2), tune bench at the six
points (``signoff sim signoff/ikaringmod.toml tune --corner tt,slow,fast
--at temp=0,105``, schematic, 34 CPU minutes for the six runs on a shared
machine, about 5.7 a run):

.. list-table::
   :header-rows: 1

   * - Point
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - decision_dev_deg
     - sampled, pooled (deg)
   * - tt, 0 C
     - 24.53
     - 128.62
     - 104.09
     - 0.41
     - 5.25
     - 6.83
   * - tt, 105 C
     - 29.96
     - 118.58
     - 88.62
     - 0.93
     - 3.48
     - 5.78
   * - slow, 0 C
     - 18.99
     - 97.10
     - 78.11
     - 0.98
     - 4.96
     - 8.24
   * - slow, 105 C
     - 23.48
     - 93.14
     - 69.66
     - 0.91
     - 3.10
     - 8.53
   * - fast, 0 C
     - 31.25
     - 156.56
     - 125.31
     - 0.90
     - 4.82
     - 7.85
   * - fast, 105 C
     - 36.99
     - 141.59
     - 104.61
     - 0.98
     - 3.46
     - 6.01

The CI run of the circuit with two-finger devices in place of m=2 moved
these figures by up to 3% (design notes, Lock zones). Its linearity is
0.42, 1.23, 1.11, 0.52, 0.77 and 0.96% of span in the order of the table,
with spans 106.8, 90.0, 79.8, 69.7, 128.9 and 107.0 MHz and fmin 19.44 MHz
at slow and 0 C.

No sample was undecided. The decision phases at each input stay within
5.3 degrees of the grid, but the linearity at tt and 105 C and at slow and
105 C is worse than with the first cut's comparators (0.68% and 0.45% in
the same bench). The shared copy drain takes charge from a node held high
on every edge (design notes, Comparator clock pair), and that charge does
not scale with the ring frequency. At fast and 0 C the lowest input runs at
31.25 MHz, one eighth of the clock, so it is locked there (locked_points 1),
which the lock bench is to measure. The wakeup run at slow and
vin = 0.5 V (``signoff sim ... wakeup --corner slow --at vin=0.5``, 368 CPU
seconds) gives a wake-up of 269.1 ns and a first word within 0.008% of full
scale, as before.

Mismatch
--------

Five seeded samples at tt of the offset bench (``signoff sim
signoff/ikaringmod.toml offset --corner tt --samples 5``, schematic, 677 CPU
seconds in all). Each comparator sits in a tracking loop whose input steps
down by 2 mV a clock while the comparator decides high and up while it
decides low, with the step halved every eight clocks to 0.125 mV. The mean
input over the last twelve clocks is its offset. Offsets in mV, comparators
0 to 3 at the stage edges, 4 to 7 interpolating with both pairs tied:

.. list-table::
   :header-rows: 1

   * - Sample
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 1
     - +26.0
     - -5.6
     - -34.5
     - +8.3
     - -12.3
     - +1.7
     - +14.1
     - +4.7
   * - 2
     - -5.2
     - -20.4
     - -16.3
     - -16.5
     - +6.5
     - -16.8
     - +16.0
     - -23.8
   * - 3
     - +15.1
     - +8.2
     - -12.7
     - -13.8
     - +3.4
     - +1.5
     - +8.8
     - -10.6
   * - 4
     - +21.9
     - +23.2
     - +15.6
     - +15.0
     - -33.1
     - +5.0
     - -3.4
     - +3.2
   * - 5
     - +20.8
     - +4.2
     - -30.2
     - -11.3
     - +5.2
     - -10.9
     - +12.2
     - -6.8

Without mismatch the same bench gives 0.007 mV. The tune bench prints the
gentlest slope of any comparator's input difference where it crosses zero
(crossing_slope_mv_deg): 23.9 mV per degree of ring phase at slow and 0 C,
the lowest of the six points. The largest offset, 34.5 mV, would then move
a decision by 1.4 degrees. That bound holds only for tied pairs at tt; the
offsets at slow, at the crossing common modes and referred to the summed
difference, are in 'Offsets at the crossing common modes' below. Drawing the stage-edge comparators'
doubled input devices as two fingers in place of m=2 gave the same offsets
within 0.7 mV, so the kit's mismatch does not tell the two apart.

Five seeded samples of the tune bench at tt and 27 C (``signoff sim
signoff/ikaringmod.toml tune --corner tt --at temp=27 --samples 5``,
schematic, 36 CPU minutes for the nominal run and the five samples):

.. list-table::
   :header-rows: 1

   * - Run
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - decision_dev_deg
     - sampled, pooled (deg)
   * - nominal
     - 26.74
     - 129.05
     - 102.32
     - 0.42
     - 4.77
     - 5.44
   * - sample 1
     - 28.23
     - 130.45
     - 102.23
     - 0.34
     - 6.27
     - 6.65
   * - sample 2
     - 26.16
     - 128.25
     - 102.09
     - 0.40
     - 7.37
     - 6.95
   * - sample 3
     - 25.86
     - 127.82
     - 101.96
     - 0.45
     - 6.39
     - 6.31
   * - sample 4
     - 26.59
     - 128.43
     - 101.83
     - 0.38
     - 7.67
     - 7.01
   * - sample 5
     - 27.34
     - 128.52
     - 101.17
     - 0.38
     - 6.00
     - 7.16

Mismatch moves the whole curve by about 1 MHz and the span by less than
1.2 MHz, and the linearity stays within 0.34 to 0.45% of span. The input
crossings at each input spread to 7.7 degrees from the grid (4.8 without
mismatch), because the ring's own stages no longer match, and no sample is
undecided, so every row of the project's own holds in every sample.

Offsets at the crossing common modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offsets above were taken at tt with each interpolating comparator's two
pairs tied to one input at 0.6 V. In the ring the phases cross between 0.47
and 0.76 V, an interpolating comparator sees its two pairs at different
common modes, and it decides on the summed difference (inp1 - inn1) +
(inp2 - inn2). At slow the nMOS pairs are nearly off at the low end and the
small pMOS pairs decide there. So we ran the offset bench again at slow, at
three common modes and with the pairs apart, and referred every offset to
the difference on which the comparator decides.

The bench takes the mean common mode as the parameter ``cm`` (0.6 V unless
set) and the distance between an interpolating comparator's pairs as
``apart``, the first pair's common mode minus the second's (0.15 V unless
set). Each pair of an interpolating comparator takes half of the loop's
input about its own common mode, so the loop settles on the summed
difference. A stage-edge comparator takes the whole input about ``cm`` as
before, and ``apart`` does not reach it. Referred to the sum an offset is
about twice the figure with tied pairs, so the loop now starts with 8 mV
steps for 28 clocks (224 mV either way) and then halves the step every
eight clocks down to 0.125 mV. The offset is the mean of the decision
variable over the last twelve clocks.

The post script fails, naming the comparator, when a loop decides one way
over those twelve clocks or its input swings over more than four of the
0.125 mV steps, and when a latch never decides. A latch has decided when
one of its outputs is above 90% and the other below 10% of the supply
20 ps before the comparator clock falls, which is about when the logic
captures. Each missed decision is printed with its input's distance from
the offset.

The five seeded samples come from ``signoff sim signoff/ikaringmod.toml
offset --corner slow --samples 5 --at cm=0.45,0.6,0.8 --at
apart=-0.15,0.15 -j 2 --out runs/offset_slow`` (schematic, ss at 1.08 V and
0 C, 30 runs, 82.5 CPU minutes and 41 minutes on two cores), and the
nominal case from the same command without ``--samples`` (6 runs,
14.5 CPU minutes). signoff samples mismatch at slow from the kit's ss
mismatch libraries, and a sample's seed is its number at every point, so
each sample is the same draw at every common mode. The seeds are those of
the samples at tt above, and the stage-edge offsets at 0.6 V follow them
closely (sample 1 gives +23.2, -7.0, -32.7 and +8.0 mV at slow against
+26.0, -5.6, -34.5 and +8.3 mV at tt). Without mismatch every comparator
settles within 0.025 mV of zero at all six points.

Offsets in mV of each comparator's decision variable are given below.
Columns 0 to 3 are the stage-edge comparators (inp - inn) from the runs at
apart = +0.15 V, and their runs at -0.15 V agree within 0.12 mV. The other
columns are the interpolating comparators' summed differences at each
apart.

.. csv-table::
   :header: "Sample", "cm (V)", "0", "1", "2", "3", "4 at +0.15", "5 at +0.15", "6 at +0.15", "7 at +0.15",
            "4 at -0.15", "5 at -0.15", "6 at -0.15", "7 at -0.15"

   1, 0.45, -18.7, -0.5, +1.1, -8.7, -23.9, -36.9, -6.5, -45.9, +9.4, -18.8, +56.3, -68.8
   1, 0.60, +23.2, -7.0, -32.7, +8.0, -27.6, -16.6, +35.5, -3.7, -20.7, +18.4, +20.9, +24.5
   1, 0.80, +30.3, -4.9, -33.1, +10.9, -32.7, -3.9, +36.8, +3.0, -27.4, +10.0, +26.9, +23.7
   2, 0.45, +4.0, -0.3, +10.3, +1.4, +67.6, +22.9, +22.3, -39.0, -24.4, +12.8, +7.5, -14.8
   2, 0.60, -3.2, -17.5, -12.4, -14.8, +28.3, -16.9, +29.2, -62.7, +3.1, -50.8, +40.9, -37.7
   2, 0.80, -5.9, -28.0, -13.7, -18.8, +13.1, -25.2, +29.9, -65.5, -4.1, -48.3, +34.7, -48.9
   3, 0.45, -22.0, -7.6, +0.1, +36.2, -13.9, +26.1, +14.8, +15.4, +4.2, +49.3, -1.9, +13.9
   3, 0.60, +12.9, +6.3, -12.4, -13.6, -17.2, -14.3, -5.0, -18.1, +34.9, +18.5, +43.2, -23.4
   3, 0.80, +16.4, +13.6, -9.9, -11.0, -15.7, -7.8, -7.0, -19.5, +19.2, +14.7, +23.5, -20.2
   4, 0.45, -20.1, -1.6, +6.7, +15.5, -9.8, +19.7, -2.3, -52.3, -13.6, +41.9, +8.4, -46.1
   4, 0.60, +21.2, +20.2, +15.0, +13.1, -69.8, -25.0, -18.9, +12.2, -65.0, +46.2, +3.2, +2.7
   4, 0.80, +22.5, +23.7, +10.7, +17.2, -44.2, -23.9, -14.0, -2.4, -42.6, +20.7, -3.5, -6.0
   5, 0.45, +0.1, -3.7, -23.9, +14.2, +26.3, -17.9, -37.2, +12.5, +25.3, -24.5, -40.1, +41.6
   5, 0.60, +20.5, +2.1, -32.6, -11.5, +26.9, -16.5, +42.1, -23.6, -3.4, -22.2, +7.3, -11.1
   5, 0.80, +19.4, +1.6, -26.6, -6.6, +15.5, -22.1, +42.4, -6.9, -3.2, -27.6, +19.7, -2.6

An offset moves a decision by its offset divided by the slope of the same
difference where it crosses zero in the ring, phase error (deg) = offset
(mV) / crossing_slope_mv_deg (mV/deg). A positive entry makes the
comparator decide later where its difference rises through zero and
earlier where it falls. The tune bench prints the gentlest slope over all
comparators and inputs as crossing_slope_mv_deg, and the CI run of commit
17b870d (tune bench at slow and 0 C, schematic) gave 23.9 mV per degree.
The table below divides by that figure. The ring is being resized and the
slope will change with it, so the table must be redone with the new
crossing_slope_mv_deg at slow. Phase errors in degrees at 23.9 mV/deg:

.. csv-table::
   :header: "Sample", "cm (V)", "0", "1", "2", "3", "4 at +0.15", "5 at +0.15", "6 at +0.15", "7 at +0.15",
            "4 at -0.15", "5 at -0.15", "6 at -0.15", "7 at -0.15"

   1, 0.45, -0.78, -0.02, +0.05, -0.36, -1.00, -1.54, -0.27, -1.92, +0.39, -0.78, +2.36, -2.88
   1, 0.60, +0.97, -0.29, -1.37, +0.33, -1.16, -0.69, +1.48, -0.16, -0.86, +0.77, +0.87, +1.03
   1, 0.80, +1.27, -0.21, -1.39, +0.46, -1.37, -0.16, +1.54, +0.13, -1.15, +0.42, +1.13, +0.99
   2, 0.45, +0.17, -0.01, +0.43, +0.06, +2.83, +0.96, +0.93, -1.63, -1.02, +0.53, +0.32, -0.62
   2, 0.60, -0.13, -0.73, -0.52, -0.62, +1.18, -0.71, +1.22, -2.62, +0.13, -2.13, +1.71, -1.58
   2, 0.80, -0.25, -1.17, -0.57, -0.79, +0.55, -1.06, +1.25, -2.74, -0.17, -2.02, +1.45, -2.05
   3, 0.45, -0.92, -0.32, +0.00, +1.52, -0.58, +1.09, +0.62, +0.64, +0.17, +2.06, -0.08, +0.58
   3, 0.60, +0.54, +0.26, -0.52, -0.57, -0.72, -0.60, -0.21, -0.76, +1.46, +0.78, +1.81, -0.98
   3, 0.80, +0.68, +0.57, -0.41, -0.46, -0.66, -0.33, -0.29, -0.82, +0.80, +0.61, +0.99, -0.84
   4, 0.45, -0.84, -0.07, +0.28, +0.65, -0.41, +0.82, -0.10, -2.19, -0.57, +1.75, +0.35, -1.93
   4, 0.60, +0.89, +0.85, +0.63, +0.55, -2.92, -1.05, -0.79, +0.51, -2.72, +1.93, +0.13, +0.11
   4, 0.80, +0.94, +0.99, +0.45, +0.72, -1.85, -1.00, -0.59, -0.10, -1.78, +0.87, -0.15, -0.25
   5, 0.45, +0.00, -0.15, -1.00, +0.59, +1.10, -0.75, -1.56, +0.52, +1.06, -1.03, -1.68, +1.74
   5, 0.60, +0.86, +0.09, -1.36, -0.48, +1.13, -0.69, +1.76, -0.99, -0.14, -0.93, +0.31, -0.46
   5, 0.80, +0.81, +0.07, -1.11, -0.28, +0.65, -0.92, +1.78, -0.29, -0.13, -1.15, +0.83, -0.11

Over the samples and both aparts the offsets spread as follows:

.. list-table::
   :header-rows: 1

   * - cm (V)
     - stage edge, rms (mV)
     - stage edge, largest (mV)
     - interpolating, rms (mV)
     - interpolating, largest (mV)
   * - 0.45
     - 13.9
     - 36.2
     - 31.2
     - 68.8
   * - 0.6
     - 17.1
     - 32.7
     - 30.4
     - 69.8
   * - 0.8
     - 18.4
     - 33.1
     - 26.3
     - 65.5

Every loop settled and every comparator decided at all six points of every
sample. 62 of the 19,200 sampled clocks missed a decision by the clock's
fall, each with its input within 0.39 mV of the offset, below the 1 mV that
a comparator must decide in time.

The largest offset is 69.8 mV (sample 4, comparator 4, 0.6 V, apart
+0.15 V), which moves its decisions by 2.92 degrees. The largest at a stage
edge is 36.2 mV (sample 3, comparator 3, 0.45 V), or 1.52 degrees. Added to
the input crossings' own deviation from the grid, 3.2 to 5.7 degrees at the
six points of the same CI run, the decision phases stay within 8.6 degrees
of the grid, inside the half state of 11.25 degrees. No sample breaks a row
of the project's own. The worst sample keeps that margin while the slope
stays above 69.8 / (11.25 - 5.7) = 12.6 mV per degree, so a resized ring
with a slope below that needs larger interpolating pairs or less spread in
its crossings.

On the extracted ring at 1.6 times the slope is steeper: the tune bench at
slow gives 29.88 mV/deg at 0 C and 22.86 mV/deg at 105 C (commit 763a287,
section 'The extracted ring in the models configuration'), both above the
12.6 mV/deg that the margin needs. At 29.88 mV/deg every entry of the table
above scales by 0.80, so the largest offset moves a decision by 2.34 degrees
and the largest stage-edge offset by 1.21 degrees (3.05 and 1.58 degrees at
the 105 C slope, although the offsets were taken at 0 C).

The earlier bound of 1.4 degrees came from tied pairs at tt, and it missed
two things. Referred to the sum an interpolating comparator's offset is
about twice its tied figure (sample 4's comparator 4 gives -65.0 and
-69.8 mV at 0.6 V against -33.1 mV at tt). And the offset moves with the
common mode. At 0.45 V, where the pMOS pairs decide, a stage-edge offset
bears little relation to the one at 0.6 and 0.8 V (sample 1's comparator 0
gives -18.7, +23.2 and +30.3 mV), so no single figure per comparator
describes it. Which way an interpolating comparator's pairs sit apart
changes its offset by up to 92 mV (sample 2's comparator 4 at 0.45 V gives
+67.6 mV at +0.15 V and -24.4 mV at -0.15 V), because each pair carries its
own mismatch and the common modes set how much each counts. The ring's
edges decide which case applies at a given decision, so the table keeps
both.

The bench gives each pair half of the summed difference. In the ring the
two pairs carry large differences of opposite sign at an interpolated
decision, and the pairs' unequal weights at different common modes shift
that decision by more than the mismatch does (design notes, Comparator
cases after large inputs). That shift is in the tune bench's decision
phases, not here. Offsets at fast, at slow and 105 C, and at other
distances between the pairs were not run.

Tune samples at slow on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Five seeded samples of the tune bench at slow (``signoff sim
signoff/ikaringmod.toml tune --corner slow --samples 5``, extracted ring at
1.6 times, commit 6bb368b, 37.5 CPU minutes with the two nominal runs),
with the decision row on the sampled decisions:

.. list-table::
   :header-rows: 1

   * - Run
     - fmin (MHz)
     - fmax (MHz)
     - span (MHz)
     - linearity (% of span)
     - input crossings off the grid (deg)
     - decision errors
     - slope (mV/deg)
   * - nominal, 0 C
     - 22.25
     - 115.85
     - 93.60
     - 0.88
     - 5.29
     - 0
     - 29.88
   * - sample 1
     - 22.38
     - 116.28
     - 93.89
     - 0.91
     - 8.21
     - 2
     - 28.15
   * - sample 2
     - 22.42
     - 115.90
     - 93.48
     - 0.95
     - 7.80
     - 1
     - 28.72
   * - sample 3
     - 21.96
     - 115.16
     - 93.21
     - 0.87
     - 8.32
     - 1
     - 29.28
   * - sample 4
     - 22.07
     - 115.48
     - 93.41
     - 0.83
     - 8.35
     - 2
     - 28.32
   * - sample 5
     - 23.05
     - 116.14
     - 93.09
     - 0.83
     - 6.96
     - 0
     - 27.92

No sample has an undecided decision, and the frequencies, span and
linearity move by at most 0.8 MHz and 0.12% of span. Four samples break
the decision row. Every error is an interpolating comparator (4 to 7)
deciding 12 to 14 degrees early, at either edge (sample 1: comparator 7 at
145.8 deg against its 157.5 deg transition at vin = 0.65 V, and comparator 6
at 280.7 deg against 292.5 deg at 0.75 V), while its inputs cross within
1 deg of the grid at the same input. Offsets do not explain it: at the
slope there, 12 degrees is several hundred millivolts. The likely cause,
not yet checked by a run of its own, is the summing: the two pairs of an
interpolating comparator share one tail, so with both pairs far from
balance the device with the highest gate takes most of the nMOS pair's
current and the one with the lowest most of the pMOS pair's, and the
decision falls nearer where the two highest (or two lowest) inputs meet
than where the summed difference is zero. On the nominal ring that already puts the sampled decisions up to
7.6 degrees from the grid at slow (decision_dev_sampled_deg), and the
ring's own mismatch, which moves the input crossings by 2 to 3 degrees,
takes some of them past half a state. No attempt at a mend has been made
yet; it is listed in signoff/pending (decision_phases_mismatch).

Crossings
---------

The complement generator's loop and the reference start-up at the supply
crossings (``--corner slow --at vdd=1.32`` and ``--corner fast --at
vdd=1.08``) and at the passives crossings (ss at 1.08 V and 0 C with bcs
resistors and capacitors, ff at 1.32 V and 105 C with wcs, from a scratch
configuration that adds those two corners), schematic, seconds each:

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin (deg)
     - DC loop gain (dB)
     - reference start-up error (%)
   * - ss, 1.32 V
     - 70.6 to 76.3
     - 41.6 to 47.3
     - at most 3.3e-7
   * - ff, 1.08 V
     - 63.9 to 77.1
     - 36.46 to 44.1
     - at most 1.7e-7
   * - ss, 1.08 V, bcs passives; ff, 1.32 V, wcs passives
     - 62.8 to 76.6
     - 36.05 to 46.7
     - at most 3.2e-7

Every figure holds, but the loop gain comes within 0.5 dB of its 36 dB row
at fast 105 C and 1.08 V and at ss 105 C with bcs passives, both at
vin = 0.9 V.

The comparator, tune and wakeup benches at the two supply crossings, on
the extracted ring at 1.6 times (commit 6bb368b; ``signoff sim
signoff/ikaringmod.toml BENCH --corner slow --at vdd=1.32`` and ``--corner
fast --at vdd=1.08``, the tune bench at 0 and 105 C, wakeup at vin = 0.5
and 0.9 V; 62 CPU minutes for the ten runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 1.32 V
     - ff, 1.08 V
   * - tune, 0 C
     - 17.31 to 127.95 MHz, 0.17%, 2 decision errors
     - 41.73 to 179.24 MHz, 0.59%, no decision error
   * - tune, 105 C
     - 25.38 to 115.69 MHz, 0.98%, no decision error
     - 45.24 to 163.00 MHz, 0.48%, no decision error
   * - comparator
     - 376 cases, none wrong, latest 0.685 ns, 152.4 uW
     - 376 cases, none wrong, latest 0.572 ns
   * - wakeup, vin = 0.5 and 0.9 V
     - 269.1 and 285.1 ns, first word 0 and 0.019%
     - 281.1 and 285.1 ns, first word 0.011 and 0.004%

The ring stays inside the 15.6 to 218.75 MHz that reads without a wrap,
but at ss and 1.32 V it starts at 17.31 MHz, under the 20 MHz design floor.
There, at vin = 0.5 V, comparators 4 and 7 decide 12.1 and 11.3 degrees
early, the same early interpolated decisions as the mismatch samples at
slow (section 'Tune samples at slow on the extracted ring'). No input
locked, no sample was undecided, and the comparators' power at ss and
1.32 V is over the 150 uW that the plan budgets at tt.

Lock zones
----------

The lock bench (``make lock``, bench/lock.sp) runs the ring assembly for
1 us at one DC input from its own operating point and prints the mean
frequency over whole periods. The first runs were made at tt and 0 C round
the 62.5 and 125 MHz crossings (``signoff sim signoff/ikaringmod.toml lock
--corner tt --at temp=0 --at vin=...``, schematic, about 6 CPU minutes a
point):

.. list-table::
   :header-rows: 1

   * - vin (V)
     - 0.6336
     - 0.6376
     - 0.6396
     - 0.6401
     - 0.6406
     - 0.6436
     - 0.6456
   * - f (MHz)
     - 60.416
     - 61.533
     - 62.144
     - 62.396
     - 62.531
     - 62.920
     - 63.530

No input locked. The two inputs 0.5 mV apart that straddle 62.5 MHz sit
104 kHz below and 31 kHz above it, which is what the free-running line
between them gives, so the zone at 62.5 MHz is narrower than their
spacing, 0.5 mV, and shows no pulling at that resolution. With the first
cut's comparators the ring locked over 3.7 mV at 62.5 MHz at tt. The Adler fit over all fifteen
points of that crossing returns 2.7 mV with no locked point, which cannot
be right: the points span 22 mV, and the curve's bend and the beat's
averaging error (the single periods wander by about 1%) leave residuals
of 200 kHz from a line that the fit takes as pulling. The fit must use the
points within a few millivolts of the crossing with the line's slope held
from the outer ones, and the zone must be bracketed by inputs 0.1 mV
apart. At 125 MHz the inputs 0.878 and 0.880 V stopped with "timestep too
small" and the others all lie above the crossing (126.87 MHz at 0.882 V),
so that zone is not measured.

The lock runs give higher frequencies than the six-point tune above at the
same input and the same vtp (25.10 against 24.53 MHz at vin = 0.5 V, vtp
0.6388 V in both). That tune was run before the stage-edge comparators'
doubled input devices were drawn as two fingers in place of m=2, and the
lock runs after it. The CI run of the two-finger circuit gives 25.10 MHz at
the same point, so the device form alone moves the ring by 2%, and the
two-finger device evidently loads the phases less than the m=2 one with
the same junction areas. The CI run's tune figures are therefore the ones that hold.

On the extracted ring at 1.6 times, the lock bench ran round 41.7 MHz
(250/6) and 83.3 MHz (250/3), where a ring whose phases are unequal can
lock (``signoff sim signoff/ikaringmod.toml lock --corner tt --at temp=0
--at vin=0.5425,0.5445,0.5465,0.5485,0.6768,0.6788,0.6808,0.6828``, commit
763a287, 37.5 CPU minutes for the eight runs), and the fit took the
crossings at multiples of the clock over 24 (``python -m ikaringmod.lock
FOLDER --divisor 24``):

.. list-table::
   :header-rows: 1

   * - vin (V)
     - 0.5425
     - 0.5445
     - 0.5465
     - 0.5485
     - 0.6768
     - 0.6788
     - 0.6808
     - 0.6828
   * - f (MHz)
     - 40.747
     - 41.373
     - 41.971
     - 42.599
     - 82.392
     - 83.012
     - 83.622
     - 84.247

No input locked. The two inputs either side of each crossing lie about
10 kHz nearer the crossing than the line through the outer two, and the
Adler fit turns that into a zone of 0.530 mV (0.133% of full scale) at
41.7 MHz and 0.329 mV (0.082%) at 83.3 MHz, with residuals of 0.6 and
1.2 kHz. Four points 2 mV apart do not bracket a zone that small, and
part of the pull may be the curve's bend, so the 41.7 MHz figure is an
estimate over the 0.1% aim that fine steps must confirm. Even with equal
phases such a zone can exist, because the comparators' kick repeats every
45 degrees of ring phase, so eight times 41.7 MHz is 4/3 of the clock, a
third-order lock of that force.
