* Reference ladder, 32 rsil segments

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss

* segments of 50 ohm, 1.6 kohm end to end, 312 uA from the references
* w=4u halves the resistance of a 2 um segment with the same tap settling (50 ohm x 2 pF = 100 ohm x 1 pF)
* and halves the width share of the segment mismatch again; the kick that the 47 comparators leave on a
* tap halves, because it lands on twice the capacitance
xseg1 vrefn t1 vss rsil w=4u l=27.6u
xseg2 t1 t2 vss rsil w=4u l=27.6u
xseg3 t2 t3 vss rsil w=4u l=27.6u
xseg4 t3 t4 vss rsil w=4u l=27.6u
xseg5 t4 t5 vss rsil w=4u l=27.6u
xseg6 t5 t6 vss rsil w=4u l=27.6u
xseg7 t6 t7 vss rsil w=4u l=27.6u
xseg8 t7 t8 vss rsil w=4u l=27.6u
xseg9 t8 t9 vss rsil w=4u l=27.6u
xseg10 t9 t10 vss rsil w=4u l=27.6u
xseg11 t10 t11 vss rsil w=4u l=27.6u
xseg12 t11 t12 vss rsil w=4u l=27.6u
xseg13 t12 t13 vss rsil w=4u l=27.6u
xseg14 t13 t14 vss rsil w=4u l=27.6u
xseg15 t14 t15 vss rsil w=4u l=27.6u
xseg16 t15 t16 vss rsil w=4u l=27.6u
xseg17 t16 t17 vss rsil w=4u l=27.6u
xseg18 t17 t18 vss rsil w=4u l=27.6u
xseg19 t18 t19 vss rsil w=4u l=27.6u
xseg20 t19 t20 vss rsil w=4u l=27.6u
xseg21 t20 t21 vss rsil w=4u l=27.6u
xseg22 t21 t22 vss rsil w=4u l=27.6u
xseg23 t22 t23 vss rsil w=4u l=27.6u
xseg24 t23 t24 vss rsil w=4u l=27.6u
xseg25 t24 t25 vss rsil w=4u l=27.6u
xseg26 t25 t26 vss rsil w=4u l=27.6u
xseg27 t26 t27 vss rsil w=4u l=27.6u
xseg28 t27 t28 vss rsil w=4u l=27.6u
xseg29 t28 t29 vss rsil w=4u l=27.6u
xseg30 t29 t30 vss rsil w=4u l=27.6u
xseg31 t30 t31 vss rsil w=4u l=27.6u
xseg32 t31 vrefp vss rsil w=4u l=27.6u

* reference decoupling at the ladder's ends, 150 pF each
* The references reach the macro through 2 ohm, so without a local charge store vrefp and vrefn follow
* every strobe and DAC decision within about 80 fs. The decks stopped with a too small time step that
* ngspice named on vrefp at a strobe; 60 pF and then 150 pF each moved the stops to later strobes but
* did not remove them (doc/notes/reference-decoupling.md).
xdecrp vrefp vss cap_cmim w=100u l=100u m=10
xdecrn vrefn vss cap_cmim w=100u l=100u m=10

* tap decoupling
* 2 pF a tap: the plates that arrive and leave at each phase lifted the centre tap by 1.17 mV 16 ns later
* with 1 pF (stage-2 strobe, typical), and the same charge on twice the capacitance lifts it by half
xdec1 t1 vss cap_cmim w=36.5u l=36.5u
xdec2 t2 vss cap_cmim w=36.5u l=36.5u
xdec3 t3 vss cap_cmim w=36.5u l=36.5u
xdec4 t4 vss cap_cmim w=36.5u l=36.5u
xdec5 t5 vss cap_cmim w=36.5u l=36.5u
xdec6 t6 vss cap_cmim w=36.5u l=36.5u
xdec7 t7 vss cap_cmim w=36.5u l=36.5u
xdec8 t8 vss cap_cmim w=36.5u l=36.5u
xdec9 t9 vss cap_cmim w=36.5u l=36.5u
xdec10 t10 vss cap_cmim w=36.5u l=36.5u
xdec11 t11 vss cap_cmim w=36.5u l=36.5u
xdec12 t12 vss cap_cmim w=36.5u l=36.5u
xdec13 t13 vss cap_cmim w=36.5u l=36.5u
xdec14 t14 vss cap_cmim w=36.5u l=36.5u
xdec15 t15 vss cap_cmim w=36.5u l=36.5u
xdec16 t16 vss cap_cmim w=36.5u l=36.5u
xdec17 t17 vss cap_cmim w=36.5u l=36.5u
xdec18 t18 vss cap_cmim w=36.5u l=36.5u
xdec19 t19 vss cap_cmim w=36.5u l=36.5u
xdec20 t20 vss cap_cmim w=36.5u l=36.5u
xdec21 t21 vss cap_cmim w=36.5u l=36.5u
xdec22 t22 vss cap_cmim w=36.5u l=36.5u
xdec23 t23 vss cap_cmim w=36.5u l=36.5u
xdec24 t24 vss cap_cmim w=36.5u l=36.5u
xdec25 t25 vss cap_cmim w=36.5u l=36.5u
xdec26 t26 vss cap_cmim w=36.5u l=36.5u
xdec27 t27 vss cap_cmim w=36.5u l=36.5u
xdec28 t28 vss cap_cmim w=36.5u l=36.5u
xdec29 t29 vss cap_cmim w=36.5u l=36.5u
xdec30 t30 vss cap_cmim w=36.5u l=36.5u
xdec31 t31 vss cap_cmim w=36.5u l=36.5u

* wire loads to the comparator rows
xwire1 t1 vss cparasitic c=20f
xwire2 t2 vss cparasitic c=20f
xwire3 t3 vss cparasitic c=20f
xwire4 t4 vss cparasitic c=20f
xwire5 t5 vss cparasitic c=20f
xwire6 t6 vss cparasitic c=20f
xwire7 t7 vss cparasitic c=20f
xwire8 t8 vss cparasitic c=20f
xwire9 t9 vss cparasitic c=20f
xwire10 t10 vss cparasitic c=20f
xwire11 t11 vss cparasitic c=20f
xwire12 t12 vss cparasitic c=20f
xwire13 t13 vss cparasitic c=20f
xwire14 t14 vss cparasitic c=20f
xwire15 t15 vss cparasitic c=20f
xwire16 t16 vss cparasitic c=20f
xwire17 t17 vss cparasitic c=20f
xwire18 t18 vss cparasitic c=20f
xwire19 t19 vss cparasitic c=20f
xwire20 t20 vss cparasitic c=20f
xwire21 t21 vss cparasitic c=20f
xwire22 t22 vss cparasitic c=20f
xwire23 t23 vss cparasitic c=20f
xwire24 t24 vss cparasitic c=20f
xwire25 t25 vss cparasitic c=20f
xwire26 t26 vss cparasitic c=20f
xwire27 t27 vss cparasitic c=20f
xwire28 t28 vss cparasitic c=20f
xwire29 t29 vss cparasitic c=20f
xwire30 t30 vss cparasitic c=20f
xwire31 t31 vss cparasitic c=20f

.ends ladder
