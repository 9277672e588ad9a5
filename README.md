# ikaringmod

ikaringmod is a first-order VCO-based delta-sigma modulator for IHP SG13G2, meant as the on-die droop and telemetry converter of a processor. It turns a 0.5 to 0.9 V input into 16-bit words at 3.906 MS/s (250 MHz clock, decimation by 64) and is powered down between measurement windows. Its ring oscillator is tuned by a transmission gate in each stage's charging path, and a reset holds every stage at a known pattern before release, so the first decimated word after enable is already valid.

The specification names StrongARM comparators; the comparators are double-tail latches with complementary preamps, a reviewed deviation, since at the slow corner a StrongARM's nMOS pair has almost no overdrive where the ring's phases cross at 0.5 V and a pMOS pair none at 0.71 V. The StrongARM runs that back it are in the design notes (section 'StrongARM evidence'), and the item stays in `signoff/pending` as a deviation.

The analog part is hand-written SPICE on sg13_lv devices in `ip/`, the logic is synthesisable SystemVerilog in `rtl/`, the benches are plain ngspice decks in `bench/`, and the measurement code is Python in `python/ikaringmod/`.

```
 vin --1k--+------------------------------- vtn ---------+
           |                                             |
 vref -1k--+-[ complement generator ]-- vtp ---> [ ring, 4 stages, 8 phases ] -- phi0..phi7
                 ^ ibias                                 ^ run                       |
           [ bias reference ]                            |                           v
                 ^ pwr_en                                |             [ 8 double-tail comparators ] -- cmp[7:0]
 clk --100R-------------------------> [ clock buffer ] --------------------> ^                              |
                                                                                                            v
 en ------------------------------------------------> [ logic: sequencer, decoder, difference mod 16, sinc2 / 64 ] --> word[15:0], valid
```

## Results

The ring is drawn (`layout/ikaringmod_ring.py`) and every figure of a bench that contains it is of the extracted ring, driven by the schematic complement generator and bias and loaded by the schematic comparators and clock buffer, with estimated wire loads only on the routes outside the ring. The other blocks are schematics with estimated wire loads, and the model is not built. Each figure comes from `.ci/run` on a clean clone of commit 6bb368b on 2026-12-24 (ring configuration SIGNOFF PASS, models configuration SIGNOFF OPEN), whose circuit and benches are this commit's. signoff's own table labels every row of the models configuration "on the schematic"; the netlist of each of those runs holds the extracted ring. Rows marked open are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Netlist | State |
|---|---|---|---|---|---|
| conversion_tt | at least 44 dB | 51.91 dB, 32 words | tt | whole circuit, extracted ring, logic in d_cosim | met |
| wake_up | at most 400 ns | 277.1 to 285.1 ns | every corner, vin = 0.5 and 0.9 V | whole circuit, extracted ring | met |
| first_word | at most 1% of full scale | 0 to 0.015% | every corner, vin = 0.5 and 0.9 V | whole circuit, extracted ring | met |
| analog_power | at most 0.8 mW | 0.272 mW | tt, vin = 0.9 V | whole circuit, extracted ring | met |
| powerdown_current | at most 2 uA | 0.608 uA | fast, 105 C | whole circuit, extracted ring | met |
| tuning_linearity | at most 0.5% of span | 0.29 to 1.11% | every corner, 0 and 105 C | ring assembly, extracted ring | open |
| ring_fmax | at most 225 MHz | 108.66 to 183.64 MHz | every corner, 0 and 105 C | ring assembly, extracted ring | met |
| ring_span | at least 100 MHz | 80.85 to 148.01 MHz | every corner, 0 and 105 C | ring assembly, extracted ring | open |
| cg_phase_margin | at least 55 deg | 66.07 to 75.6 deg | every corner, vin = 0.5 and 0.9 V, 0 and 105 C | schematic, extracted ring as its load | met |
| reference_startup | at most 5% | at most 4.3e-7% | every corner | schematic | met |
| ring_fmax_block | at most 225 MHz | 103.08 to 179.02 MHz | every corner, 0 and 105 C | extracted ring, comparator inputs as capacitors | met |
| sndr, sndr_mismatch | | | | model | not built; already fails at fast, slow and tt at 105 C on the present ring's curves (signoff/pending), open |
| model_agreement | | | | model | not built, open |
| logic_bench, logic_reset, flow rows | | | | logic bench and flow | not built, open |

The project's own rows, from the same run: complement-generator DC loop gain 37.46 to 46.12 dB (at least 36 dB); lowest ring frequency 22.25 MHz at slow and 0 C (at least 20 MHz); no sampled comparator decision more than half a state (11.25 degrees) from its ideal transition and no undecided sample at the six tuning points, on the extracted ring; the extracted ring's comparator input crossings within 3.36 to 5.46 degrees of the 22.5 degree grid (at most 11.25, ring configuration); comparator decision 0.405 to 1.661 ns after the clock edge (at most 1.8 ns) over 376 cases a corner with no wrong decision and no output left high while cleared, and 133.5 uW for eight comparators and the clock buffer at tt (at most 150 uW), both on the comparators' schematic. The supply crossings, five seeded mismatch samples at slow (four of which have an interpolating comparator deciding 12 to 14 degrees early, listed), the comparator offsets at slow and the lock runs are in the design notes.

## Use

Convert a -3 dBFS 500 kHz sine with the whole circuit on transistors at the typical corner, printing the decimated words and their SNDR (about 50 minutes of one core):

```
make convert
```

Draw the ring from the kit's PCells and sign it off alone (DRC, LVS, extraction, the crossover fault and the rows ring_fmax_block and decision_phases, about 2 minutes on 2 cores):

```
make layout
signoff run signoff/ikaringmod_ring.toml -j 2
```

Run the tests, both sign-offs and print what stays open (the command that `.ci/run` calls):

```
make test
```

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and Icarus Verilog; `.ci/run` installs the pinned Python packages. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which `make test` prints.

## CPU time

CPU time of `.ci/run` on a clean clone of commit ec08d9f on 2026-12-24, one thread a simulation, with nothing else running on the machine. Each run's figure is its wall time from deck to its last log, read from the run folders' file times; the total is the CPU time that `time` gave for the whole of `.ci/run`.

| Bench | Runs in `signoff run` | CPU per run | Simulated |
|---|---|---|---|
| wakeup | 6 (three corners, vin = 0.5 and 0.9 V) | 6.9 to 8.8 min | 1.1 us, whole circuit, reltol 1e-3, trapezoidal, 100 ps steps |
| sine_tt | 1 (tt) | 71.5 min | 9 us, whole circuit, same settings |
| powerdown | 1 (fast) | 1.9 min | 0.3 us, whole circuit, enable low |
| tune | 6 (three corners, 0 and 105 C) | 7.9 to 9.4 min | nine inputs, 30 ns and four periods of the floor line each, ring assembly, reltol 1e-3, trapezoidal |
| comparator | 3 | 4.6 to 4.9 min | 376 decisions, eight comparators and the clock buffer |
| cg_loop | 12 (three corners, vin = 0.5 and 0.9 V, 0 and 105 C) | 2 to 3 s | operating point and ac |
| bias_startup | 3, and 3 more for its fault | 7 to 11 s | two supply ramps and a pwr_en step |
| ring (ring configuration) | 6 (three corners, 0 and 105 C) | 26 to 30 s | extracted ring, nine inputs |

The whole of `.ci/run` took 73.3 minutes of wall time and 191.2 CPU minutes on eight cores, with an empty HOME. The run just before it, of commit 7139658 with the same circuit, decks and pending list but for the cpu_budget row's text, also with nothing else running, took 46.1 minutes and 118.4 CPU minutes (its per-bench times were not kept), so the same work took 1.6 times as long in one run as in the other; sine_tt took at most 44.7 minutes in the faster run, against 71.5 here. Earlier runs: 61.6 minutes and 151.9 CPU minutes for 6bb368b (other runs sharing the machine), 61 and 135 for 17b870d (the ring's schematic) and 72 and 222 for the first cut. The budget at this stage is 90 CPU minutes and 40 minutes of wall time, so the CPU budget is still open (design notes, section 'Bench CPU time'); sine_tt alone sets the wall time.
