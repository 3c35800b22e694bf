* Stage-1 sampling instants, MDAC against sub-ADC

.include ../ip/bootstrap.sp
.include ../ip/ota.sp
.include ../ip/cdac1.sp
.include ../ip/mdac1_core.sp
.include ../ip/dac_switches.sp
.include ../ip/mdac2.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp
.include ../ip/bias.sp
.include ../ip/clockgen.sp
.include $ROOT/ip/stage1.sp
.include $ROOT/ip/stage2.sp
.include strobe_guide.sp

* conversion timing
* Stage 1 samples as phase 1 ends, at tc0 and one and two periods later. Conversion 0 holds
* the input at level0 for the gains, conversions 1 and 2 ramp it up and down with slope and
* cross level1 at lead before their sampling edge. The lead and the slope keep the input at
* every sampling instant within 9 mV of level1 at all four corners, so no decision changes.
.param period=500n
.param firstclock=200n
.param level0=-15m
.param level1=0
.param slope=3.1e6
.param lead=2n
.param before=40n
.param after=8n
.param tc0={firstclock+period/2}
.param tc1={tc0+period}
.param tc2={tc1+period}
.param cross1={tc1-lead}
.param cross2={tc2-lead}
.csparam vhalf={vdd/2}
.csparam level0={level0}
.csparam level1={level1}
.csparam slope={slope}
.csparam tc0={tc0}
.csparam tc1={tc1}
.csparam tc2={tc2}
.csparam cross1={cross1}
.csparam edgefrom={tc1-50n}
.csparam tstop={tc2+period/2+10n}

* The converter decks' tolerances, without which strobes stopped them with a too small time step.
.option klu trtol=7 vntol=1e-7 abstol=1e-13

* supply ramp
vsupply vdd 0 pwl(0 0 20n {vdd})

* references and common mode through their source impedance, ramped with the supply
vrp vrefpsrc 0 pwl(0 0 20n {vrefp})
rrp vrefpsrc vrefp 2
vrn vrefnsrc 0 pwl(0 0 20n {vrefn})
rrn vrefnsrc vrefn 2
vcms vcmsrc 0 pwl(0 0 20n {vcm})
rcm vcmsrc vcm 2

* clock, and the dither bit held low from a logic output
vclock clocksrc 0 pulse(0 {vdd} {firstclock-0.5n} 1n 1n {period/2-1n} {period})
rclock clocksrc clk 50
vr rsrc 0 0
rr rsrc dither 200

* differential input, a level and two ramps
* Each new level starts 350 ns before its sampling edge, while the input switches are open.
vdrive drive 0 pwl(0 0 20n {level0}
+ {tc1-350n} {level0} {tc1-340n} {level1-slope*before}
+ {cross1-before} {level1-slope*before} {cross1+after} {level1+slope*after}
+ {tc2-350n} {level1+slope*after} {tc2-340n} {level1+slope*before}
+ {cross2-before} {level1+slope*before} {cross2+after} {level1-slope*after})

* converter input through 50 ohm a side
binp inpsrc 0 v={v(vcmsrc)+v(drive)/2}
binn innsrc 0 v={v(vcmsrc)-v(drive)/2}
rinp inpsrc vinp 50
rinn innsrc vinn 50

* clock phases, bias and ladder
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd 0 clockgen
xbias ib1 ib2 vcmi vdd 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* stage 1, and stage 2 as its load
xstage1 vinp vinn res1p res1n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ d1b_0 d1b_1 d1b_2 d1b_3 d1b_4 d1b_5 d1b_6 d1b_7 d1b_8 d1b_9 d1b_10 d1b_11 d1b_12 d1b_13 d1b_14 d1b_15
+ dither vrefp vrefn vcm vcmi ib1 p1 p1b p1e p1eb p2 p2b stb1b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 stage1
xstage2 res1p res1n res2p res2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15
+ d2b_0 d2b_1 d2b_2 d2b_3 d2b_4 d2b_5 d2b_6 d2b_7 d2b_8 d2b_9 d2b_10 d2b_11 d2b_12 d2b_13 d2b_14 d2b_15
+ 0 vrefp vrefn vcm vcmi ib2 p2 p2b p2e p2eb p1 p1b stb2b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 stage2

* flash comparators on the phases
* Gate capacitance of the fifteen flash comparators' switches and tails, which share these phases.
xflashp1 p1 0 cparasitic c=360f
xflashp1b p1b 0 cparasitic c=660f
xflashp1e p1e 0 cparasitic c=30f
xflashp2 p2 0 cparasitic c=1140f
xflashp2b p2b 0 cparasitic c=1140f
xflashstb stb1b 0 cparasitic c=130f

.control
* run the three conversions
save v(drive) v(res1p) v(res1n) v(p1e) v(p2e) v(stb1b) v(d1_7) v(d1_8)
+ v(xstage1.xcmp0.gatep) v(xstage1.xcmp0.gaten) v(xstage1.xcmp7.gatep) v(xstage1.xcmp7.gaten)
* Keep the largest step at 1 ns, because with 2 ns typical stopped on vrefp at a stage-1 strobe.
tran 1n $&tstop 0 1n

let residue = v(res1p) - v(res1n)
let outer = v(xstage1.xcmp0.gatep) - v(xstage1.xcmp0.gaten)
let inner = v(xstage1.xcmp7.gatep) - v(xstage1.xcmp7.gaten)

* read each conversion at its own edges
* The residue is read as stage 2 samples it. The comparator plates are read 1 ns before the
* strobe, once the bottom plates have settled on the taps and before the latch kicks the gates.
meas tran tedge when v(p1e)=$&vhalf fall=1 td=$&edgefrom
meas tran tend0 when v(p2e)=$&vhalf fall=1 td=$&tc0
meas tran tend1 when v(p2e)=$&vhalf fall=1 td=$&tc1
meas tran tend2 when v(p2e)=$&vhalf fall=1 td=$&tc2
meas tran tstrobe0 when v(stb1b)=$&vhalf fall=1 td=$&tc0
meas tran tstrobe1 when v(stb1b)=$&vhalf fall=1 td=$&tc1
meas tran tstrobe2 when v(stb1b)=$&vhalf fall=1 td=$&tc2
let tread0 = tstrobe0 - 1n
let tread1 = tstrobe1 - 1n
let tread2 = tstrobe2 - 1n
meas tran residue0 find residue at=tend0
meas tran residue1 find residue at=tend1
meas tran residue2 find residue at=tend2
meas tran outer0 find outer at=tread0
meas tran outer1 find outer at=tread1
meas tran outer2 find outer at=tread2
meas tran inner0 find inner at=tread0
meas tran inner1 find inner at=tread1
meas tran inner2 find inner at=tread2

* count changed decisions next to level1, which would void the ramps
meas tran lower0 find v(d1_7) at=tend0
meas tran lower1 find v(d1_7) at=tend1
meas tran lower2 find v(d1_7) at=tend2
meas tran upper0 find v(d1_8) at=tend0
meas tran upper1 find v(d1_8) at=tend1
meas tran upper2 find v(d1_8) at=tend2
let code_changes = 0
if (lower1 > $&vhalf) ne (lower0 > $&vhalf)
  let code_changes = code_changes + 1
end
if (lower2 > $&vhalf) ne (lower0 > $&vhalf)
  let code_changes = code_changes + 1
end
if (upper1 > $&vhalf) ne (upper0 > $&vhalf)
  let code_changes = code_changes + 1
end
if (upper2 > $&vhalf) ne (upper0 > $&vhalf)
  let code_changes = code_changes + 1
end

* find the gains from the level and the instants from the ramps
* The mean of the two ramps stands for a level at level1, so one held level gives the gain.
let span = $&level1 - $&level0
let mdac_gain = ((residue1 + residue2)/2 - residue0) / span
let outer_gain = ((outer1 + outer2)/2 - outer0) / span
let inner_gain = ((inner1 + inner2)/2 - inner0) / span
let mdac_shift = (residue1 - residue2) / (2*$&slope*mdac_gain)
let outer_shift = (outer1 - outer2) / (2*$&slope*outer_gain)
let inner_shift = (inner1 - inner2) / (2*$&slope*inner_gain)
let edge = tedge - $&cross1

* print the instants against the early phase's falling edge
let mdac_instant_ns = (mdac_shift - edge) * 1e9
let outer_instant_ns = (outer_shift - edge) * 1e9
let inner_instant_ns = (inner_shift - edge) * 1e9
let skew_outer_ns = (outer_shift - mdac_shift) * 1e9
let skew_inner_ns = (inner_shift - mdac_shift) * 1e9
let skew_ns = skew_outer_ns
if abs(skew_inner_ns) > abs(skew_outer_ns)
  let skew_ns = skew_inner_ns
end
let skew_abs_ns = abs(skew_ns)
echo "code_changes = $&code_changes"
echo "mdac_gain = $&mdac_gain"
echo "outer_gain = $&outer_gain"
echo "inner_gain = $&inner_gain"
echo "mdac_instant_ns = $&mdac_instant_ns"
echo "outer_instant_ns = $&outer_instant_ns"
echo "inner_instant_ns = $&inner_instant_ns"
echo "skew_outer_ns = $&skew_outer_ns"
echo "skew_inner_ns = $&skew_inner_ns"
echo "skew_ns = $&skew_ns"
echo "skew_abs_ns = $&skew_abs_ns"

* CPU time for the run report
rusage time
.endc
.end
