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
           | ota1, Cs1,  |      | ota2, Cs2,  |      |u + 8 x1 + 16 x2|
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

## Results

Every figure below comes from one whole `.ci/run` in a fresh clone of commit 86382cf, with an empty HOME (SIGNOFF
OPEN for blendsm, SIGNOFF PASS for ota1). The modulator's figures come from the schematic netlists (xschem leaves
and hand-written SPICE assemblies with estimated wire loads). ota1 is drawn, and only the rows of its own
configuration (then `signoff/ota1.toml`, now `signoff/core.toml`) run on its extracted netlist (capacitance only);
the modulator's configuration still simulates its schematic. integrator1 was drawn later, and its figures are in
doc/datasheet.rst. Nothing here comes from a model. The corners are tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C) and
ff_hot (ff, 0.55 V, 70 C). doc/datasheet.rst has the block figures.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| ones density error at -0.5, 0, +0.5 FS (% of FS) | 2 | 0.78, 0, 1.56 | 0.78, 0.78, 0.78 | 1.56, 1.56, 1.56 | dc |
| ones density error at -0.75, -0.25, +0.25, +0.75 FS (% of FS) | 2 | 0, 0, 0.78, 1.56 | | | dc |
| headroom of the settled x1 and x2 at -0.5, 0, +0.5 FS (mV, at least) | 50 | 138, 141, 102 | 89, 94, 64 | 143, 150, 159 | dc |
| headroom at -0.75, -0.25, +0.25, +0.75 FS (mV, at least) | 50 | 156, 146, 140, 82 | | | dc |
| power, normal mode (uW) | 5 | 2.45 | | | dc |
| highest boosted line in the whole modulator (V) | 1.8 | 1.50 | 1.38 | 1.48 | dc |
| start-up at -0.5, 0, +0.5 FS (us) | 200 | 100, 123, **256** | 186, 131, 178 | 84, 69, 162 | dc |
| test-mode count against the shorted normal-mode count (counts) | 2 | 0 | | | testmode |
| offset after one trim pass, 8 samples (% of FS) | 4 | 0.13 to 0.94 | | | trim |
| offset before trim, 8 samples (% of FS, stretch) | 20 | 4.15 to 14.68 | | | trim |
| phase margin, first integrator (deg, at least) | 45 | 59.4 | 59.4 | 58.1 | stability |
| phase margin, second integrator (deg, at least) | 45 | 62.2 | 60.6 | 77.7 | stability |
| phase margin, error-amplifier loops (deg, at least) | 45 | 63.5 | 67.6 | 60.8 | stability |
| ota1 DC gain (dB, at least) | 40 | 44.4 | 43.3 | 43.2 | stability |
| DC CMRR of ota1, schematic (dB) | 30 | 53.1 | 41.2 | 39.7 | cmrr |
| DC CMRR of ota1 at typical, schematic (dB, stretch) | 36 | 53.1 | | | cmrr |
| DC CMRR of ota1, 8 mismatch samples, schematic (dB, stretch) | 30 | 31.8 to 56.2 | | | cmrr |
| DC CMRR of ota1, extracted layout (dB) | 30 | 51.6 | 43.9 | 35.1 | ota1's cmrr |
| DC CMRR of ota1, extracted, 8 mismatch samples (dB, stretch) | 30 | 33.4 to 71.8 | | | ota1's cmrr |
| first integrator settling in phase 2 (%) | 0.1 | **0.36** | **0.98** | 0.05 | settling |
| non-overlap of the boosted phases (ns) | 100 to 500 | 245 to 309 | 302 to 431 | 173 to 248 | clockgen |
| run time of a 288-cycle dc run (s) | 120 | **575 to 1101** | **454 to 483** | **571 to 914** | dc |

Figures in bold miss their limit and stand in `signoff/pending` with the reason; the stretch rows gate nothing. The
run times were taken with up to 16 runs sharing 8 cores. The whole of `.ci/run` took 3638 s on 8 cores, with 448
CPU minutes, where the target is about 30 minutes. Every whole-modulator bench runs at trtol = 1, because at
ngspice's default the solver loses comparator decisions (doc/failures has the note on the comparator time step).
The rows model_agreement and sndr, the logic rows and the flow rows wait for their parts, as the pending list says.
doc/crossings.rst records the block benches at the crossings of the ranges, outside CI.

## Set-up

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make run      # the main job: the whole modulator on transistors at the typical corner
make check    # the tests: netlists, own tests, signoff on every configuration, the pending list
```

`.ci/run` installs the Debian packages that these use and calls `make check`. The machine image supplies
ngspice, xschem, Magic, Icarus Verilog and the SKY130 kit under `PDK_ROOT`.

blendsm needs the `signoff` tool, which judges the benches against the specification's limits at every corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason, which `make check` prints at the end.

## Documents

- doc/datasheet.rst: operation, pins and the figures of every bench.
- doc/design_review.rst: the review of the plan, each finding with the run that covers it.
- doc/failures/: a short note on each design failure met so far, with its cause and fix.
- doc/crossings.rst: the block benches at the crossings of the ranges (`make crossings`, outside CI).
- layout/: the Magic Tcl scripts that draw ota1 and integrator1 (`make layout`) and the one that draws their
  pictures in doc (`make picture`).

