# ikaringmod

ikaringmod is a first-order VCO-based delta-sigma modulator for IHP SG13G2, meant as the on-die droop and telemetry converter of a processor. It turns a 0.5 to 0.9 V input into 16-bit words at 3.906 MS/s (250 MHz clock, decimation by 64) and is powered down between measurement windows. Its ring oscillator is tuned by a transmission gate in each stage's charging path, and a reset holds every stage at a known pattern before release, so the first decimated word after enable is already valid.

The analog part is hand-written SPICE on sg13_lv devices in `ip/`, the logic is synthesisable SystemVerilog in `rtl/`, the benches are plain ngspice decks in `bench/`, and the measurement code is Python in `python/ikaringmod/`.

```
 vin --1k--+------------------------------- vtn ---------+
           |                                             |
 vref -1k--+-[ complement generator ]-- vtp ---> [ ring, 4 stages, 8 phases ] -- phi0..phi7
                 ^ ibias                                 ^ run                       |
           [ bias reference ]                            |                           v
                 ^ pwr_en                                |             [ 8 StrongARM comparators ] -- cmp[7:0]
 clk --100R-------------------------> [ clock buffer ] --------------------> ^                            |
                                                                                                          v
 en ------------------------------------------------> [ logic: sequencer, decoder, difference mod 16, sinc2 / 64 ] --> word[15:0], valid
```

## Results

RESULTS_TABLE

## Use

Convert a -3 dBFS 500 kHz sine with the whole circuit on transistors at the typical corner, printing the decimated words and their SNDR (about CONVERT_MINUTES minutes of one core):

```
make convert
```

Run the tests, the whole sign-off and print what stays open (the command that `.ci/run` calls):

```
make test
```

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and Icarus Verilog; `.ci/run` installs the pinned Python packages. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which `make test` prints.

## CPU time

CPU_TABLE
