* Constant-gm bias and OTA input common mode

.subckt bias ib1 ib2 vcmi vdd vss

* core
* Every device is drawn in fingers of the reference width. A single 16 um finger carries 40% more
* current than four 4 um ones in the kit's model, and the core leaned on that at slow_cold.
xcore1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID about 12 at 5 uA, long for matching to the sinks
xcore2 vbp vbn sdeg vss sg13_lv_nmos w=32u l=2u ng=8 as=6.8p ad=6.12p ps=41.36u pd=36.72u $ K = 8, eight fingers of xcore1's width
xcorep1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcorep2 vbn vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdeg sdeg vss vss rppd w=0.5u l=24u $ 12.4 kohm, for 5.6 uA into ib1 at slow_cold and 13 uA at typical

* Drain about 1 uA from vbn. Subthreshold leakage of the PMOS
* mirror otherwise starts the core by itself, which hides a failed start-up circuit.
xleak vbn vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* start-up, pulls vbp down until the core outruns the pull-up
xstartpull sense vss vdd vdd sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong enough to hold the kick on past the core's low state at slow_cold
xstartsense sense vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of xcore1, 5 uA against the pull-up
xstartkick vbp sense vbn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in operation, its gate is below its source

* OTA bias sinks, 13 uA each at typical
xsink1 ib1 vbn vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.5 units of xcore1, its higher drain voltage adds the rest
xsink2 ib2 vbn vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xsink1

* vcmi, a diode at three times the core current
xcmfeed vcmi vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=13.36u pd=13.36u $ three units of xcorep1, vcmi 0.32 to 0.39 V over the corners
xcmdiode vcmi vcmi vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.36 V at 22 uA, 1/gm about 4 kohm
xcmdec vcmi vss cap_cmim w=44.7u l=44.7u $ 3 pF for the summing-node resets

* wire loads
xwireib1 ib1 vss cparasitic c=20f
xwireib2 ib2 vss cparasitic c=20f
xwirevcmi vcmi vss cparasitic c=50f

.ends bias
