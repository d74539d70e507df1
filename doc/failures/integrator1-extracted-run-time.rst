integrator1's extraction in the whole modulator: run time and headroom
======================================================================

With integrator1 listed as a drawn cell in the modulator's configuration, the dc bench simulated its extracted
netlist (branch modulator-layout at 9649681, ``signoff sim signoff/blendsm.toml dc`` at tt, ss_cold and ff_hot, on
8 cores shared by about 18 runs). The ss_cold runs finished in 2378 s each, and every run at tt and ff_hot passed
the bench's 45 minutes and gave no figure. The ss_cold runs also missed the headroom row: 46.8 mV at +0.5 FS
against 50 mV, where the same corner gave 64.5 mV with only ota1 extracted (45b76e3). Density, start-up (194 us at
most) and power were met there.

Cause of the run time. The extraction keeps each MIM unit of Cs1, Cf1, the trim array and the dummy ring as its
own device, 1838 of them, where the schematic has one device for each capacitor. In the ss_cold run's report the
matrix load took 1646 s of 2373 s of analysis. The cause of the lost headroom was not looked into.

Fix, not made yet. The modulator's configuration keeps integrator1's schematic, with ota1's extraction inside it,
and integrator1's layout is judged in the drawn core's configuration. An extraction of our own with the parallel
units merged, which signoff takes as ``extracted = path`` when it matches the schematic, would give the loop back
its run time, and the headroom loss must then be traced on that netlist. The pending row on integrator1's layout
holds this.
