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
| bit | 0.5 V | bit stream, 1 selects the vdd rail. It is the comparator latch's own output and also selects the DAC, so load it with at most 50 fF besides its level shifter and buffer it before a longer wire, logic or a pad (a 1 pF load fails the conversion at ss_cold). |
| clk_test, bit_test, test_en_test | 1.8 V | the same three signals shifted to the tester supply |
| rst_n, count[8:0], done | 1.8 V | test-mode controller (rtl/testctl.sv): reset, ones over 256 cycles, and its flag |

## Results

Every figure below comes from one whole `.ci/run` in a fresh clone of commit 7b25cab, with an empty HOME (SIGNOFF
OPEN for blendsm, SIGNOFF PASS for the drawn core). In every bench of the modulator's configuration ota1 is
simulated from its extracted layout (capacitance only), and the other blocks from the schematic netlists (xschem
leaves and hand-written SPICE assemblies with estimated wire loads). integrator1 is drawn and judged in the drawn
core's configuration (`signoff/core.toml`), and its extraction is not yet in the whole modulator. Nothing here comes
from a model. The corners are tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C) and ff_hot (ff, 0.55 V, 70 C).
doc/datasheet.rst has the block figures.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| ones density error at -0.5, 0, +0.5 FS (% of FS) | 2 | 0, 0.78, 0.78 | 0, 0, 0.78 | **2.34, 2.34, 2.34** | dc |
| ones density error at -0.75, -0.25, +0.25, +0.75 FS (% of FS) | 2 | 0, 0, 0.78, 0.78 | | | dc |
| headroom of the settled x1 and x2 at -0.5, 0, +0.5 FS (mV, at least) | 50 | 133, 138, 124 | 96, 95, 71 | 160, 149, 151 | dc |
| headroom at -0.75, -0.25, +0.25, +0.75 FS (mV, at least) | 50 | 167, 148, 115, 165 | | | dc |
| power, normal mode (uW) | 5 | 2.47 | | | dc |
| highest boosted line in the whole modulator (V) | 1.8 | 1.47 | 1.34 | 1.44 | dc |
| start-up at -0.5, 0, +0.5 FS (us) | 200 | 45.2, 45.2, 45.2 | 92.0, 92.0, 84.2 | 21.7, 21.7, 21.7 | dc |
| test-mode count against the shorted normal-mode count (counts) | 2 | 0 | | | testmode |
| offset after one trim pass, 8 samples (% of FS) | 4 | 0.01 to 0.56 | | | trim |
| offset before trim, 8 samples (% of FS, stretch) | 20 | 0.04 to 10.74 | | | trim |
| phase margin, first integrator (deg, at least) | 45 | 50.1 | 51.6 | 47.6 | stability |
| phase margin, second integrator (deg, at least) | 45 | 62.2 | 60.6 | 77.7 | stability |
| phase margin, error-amplifier loops (deg, at least) | 45 | 63.5 | 67.6 | 60.8 | stability |
| ota1 DC gain (dB, at least) | 40 | 44.6 | 43.2 | 43.3 | stability |
| DC CMRR of ota1 (dB) | 30 | 51.5 | 45.4 | 34.8 | cmrr |
| DC CMRR of ota1 at typical (dB, stretch) | 36 | 51.5 | | | cmrr |
| DC CMRR of ota1, 8 mismatch samples (dB, stretch) | 30 | 34.0 to 61.4 | | | cmrr |
| DC CMRR of ota1 in the drawn core's bench (dB) | 30 | 51.5 | 45.4 | 34.8 | core's cmrr |
| junction offset of the extracted integrator1 (mV) | 0.5 | 0.005 | 0.003 | 0.15 | core's junction |
| trim charge error of the extracted integrator1, codes 0, 31, 32, 33, 63 (trim LSB) | 0.25 | 0.157 | 0.121 | 0.220 | core's trim_array |
| first integrator settling in phase 2 (%) | 0.1 | **0.22** | **11.1** | **2.01** | settling |
| non-overlap of the boosted phases (ns) | 100 to 500 | 286 to 303 | 261 to 328 | 227 to 240 | clockgen |
| run time of a 288-cycle dc run (s) | 120 | **996 to 1632** | **717 to 830** | **1048 to 1404** | dc |

Figures in bold miss their limit and stand in `signoff/pending` with the reason; the stretch rows gate nothing. The
run times were taken with the cores shared by up to 16 runs. The whole of `.ci/run` took 6141 s on 8 cores, with
757 CPU minutes, where the target is about 30 minutes. Every whole-modulator bench runs at trtol = 1, because at
ngspice's default the solver loses comparator decisions (doc/failures has the note on the comparator time step).
The density miss at ff_hot came with the start-up hold: the boundary-corrected counts are as before it, and the
loop's offset there, about 2.1 counts, leaves the raw count three counts off (failure note on the start-up hold).
The density also fails at the fast process at 0.45 V and 70 C.
The trim charge row of the extracted integrator1 comes from `signoff run signoff/core.toml` at commit bf74ea7.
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

