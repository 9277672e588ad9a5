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

Every figure below is from the schematic with estimated wire loads, and the model is not built. The ring is drawn and signed off alone (`signoff/ikaringmod_ring.toml`: DRC and LVS clean, ring_fmax_block 66.0 to 117.2 MHz on the extracted ring, SIGNOFF PASS), but its drawn wiring slows it by about a quarter, so the models configuration still simulates its schematic (design notes, section 'Drawn ring'). Each figure comes from `.ci/run` on a clean clone of commit 17b870d on 2026-12-23 (verdict SIGNOFF OPEN), whose circuit and benches are this commit's. Rows marked open are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| conversion_tt | at least 44 dB | 52.33 dB, 32 words | tt (whole circuit, logic in d_cosim) | met |
| wake_up | at most 400 ns | 273.1 to 285.1 ns | every corner, vin = 0.5 and 0.9 V | met |
| first_word | at most 1% of full scale | 0 to 0.019% | every corner, vin = 0.5 and 0.9 V | met |
| analog_power | at most 0.8 mW | 0.240 mW | tt, vin = 0.9 V | met |
| powerdown_current | at most 2 uA | 0.598 uA | fast, 105 C | met |
| tuning_linearity | at most 0.5% of span | 0.42 to 1.23% | every corner, 0 and 105 C (ring assembly) | open |
| ring_fmax | at most 225 MHz | 93.8 to 160.5 MHz | every corner, 0 and 105 C | met on the schematic |
| ring_span | at least 100 MHz | 69.7 to 128.9 MHz | every corner, 0 and 105 C | open |
| cg_phase_margin | at least 55 deg | 66.5 to 75.9 deg | every corner, vin = 0.5 and 0.9 V, 0 and 105 C | met |
| reference_startup | at most 5% | at most 4.3e-7% | every corner | met |
| ring_fmax_block | at most 225 MHz | 66.0 to 117.2 MHz | every corner, 0 and 105 C (extracted ring, comparator inputs as capacitors) | met |
| sndr, sndr_mismatch, model_agreement | | | model | not built, open |
| logic_bench, logic_reset, flow rows | | | logic bench and flow | not built, open |

The project's own rows: complement-generator DC loop gain 37.5 to 46.1 dB (at least 36 dB); lowest ring frequency 19.44 MHz at slow and 0 C (at least 20 MHz, open); decision phases at each input within 3.2 to 5.7 degrees of the 22.5 degree grid (at most 11.25) with no undecided sample; comparator decision 0.405 to 1.661 ns after the clock edge (at most 1.8 ns) over 376 cases a corner, among them 1 mV after plus and minus 0.3 V and after rail inputs and the summed pairs 0.1 to 0.2 V apart, no wrong decision and no output left high while cleared at any corner, and 133.5 uW for eight comparators and the clock buffer at tt (at most 150 uW). Five seeded mismatch samples at tt, the tuning map of three ring candidates, the lock runs and the block crossings are in the design notes.

## Use

Convert a -3 dBFS 500 kHz sine with the whole circuit on transistors at the typical corner, printing the decimated words and their SNDR (about 50 minutes of one core):

```
make convert
```

Draw the ring from the kit's PCells and sign it off alone (DRC, LVS, extraction and the ring_fmax_block row, about 3 minutes on 2 cores):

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

CPU time of one run of each bench in `.ci/run` on a clean clone of commit 17b870d on 2026-12-23 (schematic, the ring configuration extracted), one thread each, up to eight runs sharing eight cores. During sine_tt, other runs outside CI shared the machine, so its time reads high:

| Bench | Runs in `signoff run` | CPU per run | Simulated |
|---|---|---|---|
| wakeup | 6 (three corners, vin = 0.5 and 0.9 V) | 4.7 to 5.5 min | 1.1 us, whole circuit, reltol 1e-3, trapezoidal, 100 ps steps |
| sine_tt | 1 (tt) | 59.5 min | 9 us, whole circuit, same settings |
| powerdown | 1 (fast) | 1.7 min | 0.3 us, whole circuit, enable low |
| tune | 6 (three corners, 0 and 105 C) | 4.7 to 5.5 min | nine inputs, 30 ns and four periods of the floor line each, ring assembly, reltol 1e-3, trapezoidal |
| comparator | 3 | 2.6 to 3.1 min | 376 decisions, eight comparators and the clock buffer |
| cg_loop | 12 (three corners, vin = 0.5 and 0.9 V, 0 and 105 C) | about 2 s | operating point and ac |
| bias_startup | 3, and 3 more for its fault | about 7 s | two supply ramps and a pwr_en step |
| ring (ring configuration) | 6 (three corners, 0 and 105 C) | about 35 s | extracted ring, nine inputs |

The whole of `.ci/run` took 61 minutes of wall time and 135 CPU minutes on eight cores, with an empty HOME, against 51 minutes and 155 CPU minutes for the run of 1a4df79 and 72 and 222 for the first cut. The budget at this stage is 90 CPU minutes and 40 minutes of wall time, so the CPU budget is still open (design notes, section 'Bench CPU time'); sine_tt alone sets the wall time.
