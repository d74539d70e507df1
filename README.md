# blendsm

blendsm is a second-order switched-capacitor delta-sigma modulator for SKY130 that runs from a 0.5 V rail. It is
the auxiliary ADC of an energy-harvesting sensor tag and digitizes RSSI, the harvester voltage and a sensor
output before the main regulator starts. It samples a single-ended input at 128 kHz and puts out a bit stream
whose ones density is vin/VDD, aiming at 54 dB SNDR in a 1 kHz band for under 5 uW. A test mode shorts the input
to mid-rail internally and counts ones over 256 cycles, so a production tester can trim the offset in one pass.

The first integrator's OTA has a body-driven, tail-less NMOS input pair loaded by the enhanced body-driven current
mirror of "A Differential-to-Single-Ended Converter Based on Enhanced Body-Driven Current Mirrors Targeting
Ultra-Low-Voltage OTAs" (Sections 2 and 3). A body-input PMOS error amplifier holds the mirror's diode side at the
output's level, which matches the two mirror devices and raises the CMRR by the error amplifier's gain.

## Block diagram

```
            10k                                                      bit (0.5 V)
  vin  ---/\/\---+--------------------------------------------+          ^
                 |                                            |          |
                 v                                            v          |
           +-------------+      +-------------+      +----------------+  |
  vref --->| integrator1 |--x1->| integrator2 |--x2->|     adder      |--+--> comparator
           | ota1, Cs1,  |      | ota2, Cs2,  |      | u + 8 x1 + 8 x2|
           | Cf1, trim   |      | Cf2         |      +----------------+
           +-------------+      +-------------+
                 ^   ^                  ^
  trim[5:0] -----+   |   bias: vbn, vbp, vcm (from 100 nA into ibias)
  test_en -----------+   clockgen: non-overlapping, clock-boosted phases, DAC drive from the bit
  clk ------------------> clockgen

  clk, bit, test_en --> levelshift (0.5 V to 1.8 V) --> testctl (1.8 V): count[8:0], done
```

## Pins

| pin | domain | function |
|---|---|---|
| vdd, vss | 0.5 V | supply (0.45 V to 0.55 V) and ground |
| vdd_test | 1.8 V | tester supply for the level shifters and the test-mode controller |
| vin | analog | input, 0 to VDD, driven through 10 kOhm |
| vref | analog | mid-rail reference through 10 kOhm, for the test-mode short and the references of the adder and the second integrator |
| ibias | analog | 100 nA bias current into the chip |
| clk | 0.5 V | 128 kHz clock |
| t0 to t5 | 0.5 V | offset trim code, 32 injects nothing |
| test_en | 0.5 V | test mode, Cs1 samples vref in place of vin |
| bit | 0.5 V | bit stream, 1 selects the vdd rail |
| clk_test, bit_test, test_en_test | 1.8 V | the same three signals shifted to the tester supply |
| rst_n, count[8:0], done | 1.8 V | test-mode controller (rtl/testctl.sv): reset, ones over 256 cycles, and its flag |

RESULTS_PLACEHOLDER

## Set-up

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make run      # the main job: the whole modulator on transistors at the typical corner
make check    # the tests: netlists, own tests, signoff on every configuration, the pending list
```

`.ci/run` installs the Debian packages that these use and calls `make check`. The machine image supplies
ngspice, xschem, Icarus Verilog and the SKY130 kit under `PDK_ROOT`.

blendsm needs the `signoff` tool, which judges the benches against the specification's limits at every corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason, which `make check` prints at the end.
