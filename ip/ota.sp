* fully differential two-stage Miller OTA

.subckt ota inp inn outp outn vcm phi1 phi1b phi2 phi2b ibias vdd vss
* phi2 and phi2b are spare, because both CMFB loops reset in phi1 and hold through phi2.

* bias mirror
* PMOS fingers are 8 um at most, because the model loses current per micron above 10 um a finger
* 10 uA reference at gm/ID 13, the PMOS mirrors share its 0.5 um length
xmb ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 40 uA tail, 4x the reference
xmt tail ibias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u

* input pair
* Tie the bulks to the tail so that no body effect eats the tail headroom at 1.08 V.
* 20 uA a side at gm/ID 15, long for gain and offset
xm1 o1a inp tail tail sg13_lv_pmos w=40u l=1u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u
xm2 o1b inn tail tail sg13_lv_pmos w=40u l=1u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u

* first-stage loads
* Cascoded NMOS sinks. Their gates are the first-stage CMFB node, which phi1 shorts to both
* outputs so that each sink is a diode carrying exactly half the tail, and the first-stage output
* sits at its VGS. 20 uA at gm/ID 9, 40 um2 for a 0.8 mV input offset sigma
xm3a c1a cm1 vss vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3b c1b cm1 vss vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* cascodes at gm/ID 16
xmca o1a vcasc c1a vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcb o1b vcasc c1b vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias
* 5 uA from the reference into a dense diode (gm/ID 5), which leaves 0.18 V to 0.29 V across
* the sinks over the corners
xmcp vcasc ibias vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn vcasc vcasc vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first-stage CMFB
* 100 fF sense caps, reset in phi1 with no charge across them. NMOS switches suffice at 0.4 V.
* The sinks' gates leak about 0.7 nA out of cm1 at ff and 105 C, and the held first-stage common
* mode drifts by that current over these caps, so they must not shrink.
xcs1a o1a cm1s cap_cmim w=8.16u l=8.16u
xcs1b o1b cm1s cap_cmim w=8.16u l=8.16u
* link for ota_loop, as on the output CMFB
xrlink1 cm1s cm1 vss rsil w=1u l=2u
xsr1a o1a phi1 cm1s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr1b o1b phi1 cm1s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Short the first-stage outputs hard in phi1, because their mismatch current times this
* resistance, times the driver gm, is what the output reset switches must carry.
xsr1c o1a phi1 o1b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage
* About 100 uA at the sinks' VGS at typical (22 uA at slow_cold), shorter than the sinks to keep the
* second pole high. Sixteen comparators add 2.6 pF a side, so this pole sets the stage-1 margin at slow_cold.
xm5p outp o1a vss vss sg13_lv_nmos w=15.82u l=1u ng=7 as=6.72p ad=6.72p ps=45.47u pd=45.47u
xm5n outn o1b vss vss sg13_lv_nmos w=15.82u l=1u ng=7 as=6.72p ad=6.72p ps=45.47u pd=45.47u
* seven 8 um fingers, gate from the CMFB
xm6p outp cmgate vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=11.9p ad=11.9p ps=72.98u pd=72.98u
xm6n outn cmgate vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=11.9p ad=11.9p ps=72.98u pd=72.98u

* second-stage replica
* A seventh of one output branch, its NMOS gate on the first-stage CMFB node. In phi1 that node
* is the first-stage output, so vb6 is the PMOS gate voltage that matches the NMOS driver at
* every corner, and it resets the output CMFB. Same finger widths as the output branch
xm5r vb6 cm1 vss vss sg13_lv_nmos w=2.26u l=1u as=0.77p ad=0.77p ps=5.2u pd=5.2u
xm6r vb6 vb6 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Miller compensation
* 18 kohm nulling resistor puts the zero in the left half plane near 22 MHz, where it lifts the
* phase at the slow_cold crossover. A narrow body keeps its substrate capacitance low.
xrzp o1a zp vss rppd w=0.5u l=35u
xrzn o1b zn vss rppd w=0.5u l=35u
* 0.4 pF
xccp outp zp cap_cmim w=16.3u l=16.3u
xccn outn zn cap_cmim w=16.3u l=16.3u

* output CMFB
* In phi1 the outputs are held at vcm and the sense node at vb6, so the sense caps keep vcm - vb6
* through the hold phase.
* 200 fF sense caps, comparable with the PMOS gates, so the output moves little for the gate shift it needs
xcsp outp cmsense cap_cmim w=11.55u l=11.55u
xcsn outn cmsense cap_cmim w=11.55u l=11.55u
* The short rsil link is where ota_loop opens the common-mode loop, its pole is far above the loop
xrlink cmsense cmgate vss rsil w=1u l=2u

* reset switches, transmission gates
* 4 um NMOS and 8 um PMOS, so the few uA between the PMOS sources and the NMOS drivers
* drop only a few mV in reset
xsopn outp phi1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsopp outp phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsonn outn phi1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsonp outn phi1b vcm vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* minimum gates on the sense node, for little charge injection
xscn cmsense phi1 vb6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscp cmsense phi1b vb6 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwo1a o1a vss cparasitic c=5f
xwo1b o1b vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwcm1 cm1 vss cparasitic c=4f
xwvc vcasc vss cparasitic c=5f
xwcm cmsense vss cparasitic c=4f
xwib ibias vss cparasitic c=5f
xwvb6 vb6 vss cparasitic c=4f
.ends ota
