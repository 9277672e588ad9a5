# ikaringmod

ikaringmod is a first-order VCO-based delta-sigma modulator for IHP SG13G2, meant as the on-die droop and telemetry converter of a processor. It turns a 0.5 to 0.9 V input into 16-bit words at 3.906 MS/s (250 MHz clock, decimation by 64) and is powered down between measurement windows. Its ring oscillator is tuned by a pMOS in each stage's charging path, with the falling edge taken by an nMOS path beside it, and a reset holds every stage at a known pattern before release, so the first decimated word after enable is already valid.

The specification names StrongARM comparators; the comparators are double-tail latches with complementary preamps, a reviewed deviation, since at the slow corner a StrongARM's nMOS pair has almost no overdrive where the ring's phases cross at 0.5 V and a pMOS pair none at 0.71 V. The StrongARM runs that back it are still to be made, so the item stays in `signoff/pending`.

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

Every figure below is from the schematic with estimated wire loads; no layout is drawn yet, and the model is not built. Each comes from `signoff run signoff/ikaringmod.toml` in `.ci/run` on a clean clone of commit 1a4df79 on 2026-12-23 (verdict SIGNOFF OPEN), whose circuit and benches are this commit's. Rows marked open are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| conversion_tt | at least 44 dB | 53.92 dB, 32 words | tt (whole circuit, logic in d_cosim) | met |
| wake_up | at most 400 ns | 269.1 to 285.1 ns | every corner, vin = 0.5 and 0.9 V | met |
| first_word | at most 1% of full scale | 0 to 0.010% | every corner, vin = 0.5 and 0.9 V | met |
| analog_power | at most 0.8 mW | 0.252 mW | tt, vin = 0.9 V | met |
| powerdown_current | at most 2 uA | 0.623 uA | fast, 105 C | met |
| tuning_linearity | at most 0.5% of span | 0.23 to 1.28% | every corner, 0 and 105 C (ring assembly) | open |
| ring_fmax | at most 225 MHz | 91.5 to 156.0 MHz | every corner, 0 and 105 C | met on the schematic |
| ring_span | at least 100 MHz | 68.3 to 124.8 MHz | every corner, 0 and 105 C | open |
| cg_phase_margin | at least 55 deg | 66.5 to 75.9 deg | every corner, vin = 0.5 and 0.9 V, 0 and 105 C | met |
| reference_startup | at most 5% | at most 4.3e-7% | every corner | met |
| sndr, sndr_mismatch, model_agreement | | | model | not built, open |
| logic_bench, logic_reset, flow rows | | | logic bench and flow | not built, open |

The project's own rows: complement-generator DC loop gain 37.5 to 46.1 dB (at least 36 dB); comparator decision 0.434 to 1.621 ns after the clock edge (at most 1.8 ns), no wrong decision and no output left high while cleared at any corner, and 139.7 uW for eight comparators and the clock buffer at tt (at most 150 uW). The tuning curve at every corner and at the supply crossings is in the design notes, section 'Tuning curve at the corners'.

## Use

Convert a -3 dBFS 500 kHz sine with the whole circuit on transistors at the typical corner, printing the decimated words and their SNDR (about 50 minutes of one core):

```
make convert
```

Run the tests, the whole sign-off and print what stays open (the command that `.ci/run` calls):

```
make test
```

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and Icarus Verilog; `.ci/run` installs the pinned Python packages. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which `make test` prints.

## CPU time

CPU time of one run of each bench in `.ci/run` on a clean clone of commit 1a4df79 on 2026-12-23 (schematic), one thread each, up to eight runs sharing eight cores, so the times of the first 15 minutes include some sharing:

| Bench | Runs in `signoff run` | CPU per run | Simulated |
|---|---|---|---|
| wakeup | 6 (three corners, vin = 0.5 and 0.9 V) | 7.9 to 10.4 min | 1.5 us, whole circuit, reltol 1e-3, trapezoidal, 100 ps steps |
| sine_tt | 1 (tt) | 51 min | 9 us, whole circuit, same settings |
| powerdown | 1 (fast) | 1.8 min | 0.3 us, whole circuit, enable low |
| tune | 6 (three corners, 0 and 105 C) | 7.9 to 9.7 min | nine inputs of 0.11 to 0.5 us, ring assembly, reltol 1e-3, trapezoidal |
| comparator | 3 | 2.2 to 2.8 min | 248 decisions, eight comparators and the clock buffer |
| cg_loop | 12 (three corners, vin = 0.5 and 0.9 V, 0 and 105 C) | about 2 s | operating point and ac |
| bias_startup | 3 | about 7 s | two supply ramps and a pwr_en step |

The whole of `.ci/run` took 51 minutes of wall time and 155 CPU minutes on eight cores, with an empty HOME, against 72 minutes and 222 CPU minutes for the first cut. The budget at this stage is 90 CPU minutes and 40 minutes of wall time, so the CPU budget is still open (design notes, section 'Bench CPU time'); sine_tt alone sets the wall time.
