ota_loop: differential and common-mode loop gains of both stages in the hold phase
.include ../ip/ota.sp
.include ../ip/cdac1.sp
.include ../ip/mdac1_core.sp
.include ../ip/mdac2.sp
.include ../ip/bias.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp

* supplies and references, 50 ohm and kit decoupling
vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xdcm vcm 0 cap_cmim w=40u l=40u
vrefpsrc vrefp 0 {vrefp}
vrefnsrc vrefn 0 {vrefn}

* comparator ladder, 50 ohm from each reference
rladderp vrefp ladderp 50
rladdern vrefn laddern 50
xladder ladderp laddern t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* bias and vcmi
* One bias cell feeds the two held OTAs and makes vcmi. A second cell feeds the load OTA,
* its spare sink drives a copy of the OTA bias diode and its own vcmi is left unused.
xbias ibias1 ibias3 vcmi vdd 0 bias
xbiasload ibias2 ibspare vcmispare vdd 0 bias
xspare ibspare ibspare vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xmb in ota

* phase levels
vhi hi 0 {vdd}
vlo lo 0 0

* stage 1 in the hold phase
* Bottom plates sit on the DAC levels through 100 ohm a group of eight units, as in mdac1_settling.
rbpa vrefp bpa 100
rbpb vrefn bpb 100
rbpd vrefp bpd 450
rbna vrefn bna 100
rbnb vrefp bnb 100
rbnd vrefn bnd 450
xs1 bpa bpa bpa bpa bpa bpa bpa bpa bpb bpb bpb bpb bpb bpb bpb bpb bpd bna bna bna bna bna bna bna bna bnb bnb bnb bnb bnb bnb bnb bnb bnd outp1 outn1 vcmi vcm lo hi lo hi hi lo ibias1 vdd 0 mdac1_core

* stage-1 load: stage 2 sampling through its input switches, and sixteen comparators
rs2p outp1 s2p 31
rs2n outn1 s2n 31
xs2 s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n outp2 outn2 vcmi vcm hi lo hi lo lo hi ibias2 vdd 0 mdac2

* sixteen stage-2 comparators tracking the stage-1 output
xcmp0 outp1 outn1 t1 t31 vcmi hi lo hi lo hi hi d2_0 d2b_0 vdd 0 comparator
xcmp1 outp1 outn1 t3 t29 vcmi hi lo hi lo hi hi d2_1 d2b_1 vdd 0 comparator
xcmp2 outp1 outn1 t5 t27 vcmi hi lo hi lo hi hi d2_2 d2b_2 vdd 0 comparator
xcmp3 outp1 outn1 t7 t25 vcmi hi lo hi lo hi hi d2_3 d2b_3 vdd 0 comparator
xcmp4 outp1 outn1 t9 t23 vcmi hi lo hi lo hi hi d2_4 d2b_4 vdd 0 comparator
xcmp5 outp1 outn1 t11 t21 vcmi hi lo hi lo hi hi d2_5 d2b_5 vdd 0 comparator
xcmp6 outp1 outn1 t13 t19 vcmi hi lo hi lo hi hi d2_6 d2b_6 vdd 0 comparator
xcmp7 outp1 outn1 t15 t17 vcmi hi lo hi lo hi hi d2_7 d2b_7 vdd 0 comparator
xcmp8 outp1 outn1 t17 t15 vcmi hi lo hi lo hi hi d2_8 d2b_8 vdd 0 comparator
xcmp9 outp1 outn1 t19 t13 vcmi hi lo hi lo hi hi d2_9 d2b_9 vdd 0 comparator
xcmp10 outp1 outn1 t21 t11 vcmi hi lo hi lo hi hi d2_10 d2b_10 vdd 0 comparator
xcmp11 outp1 outn1 t23 t9 vcmi hi lo hi lo hi hi d2_11 d2b_11 vdd 0 comparator
xcmp12 outp1 outn1 t25 t7 vcmi hi lo hi lo hi hi d2_12 d2b_12 vdd 0 comparator
xcmp13 outp1 outn1 t27 t5 vcmi hi lo hi lo hi hi d2_13 d2b_13 vdd 0 comparator
xcmp14 outp1 outn1 t29 t3 vcmi hi lo hi lo hi hi d2_14 d2b_14 vdd 0 comparator
xcmp15 outp1 outn1 t31 t1 vcmi hi lo hi lo hi hi d2_15 d2b_15 vdd 0 comparator

* stage-2 DAC switch gates on the decisions
xgate_d2_0 d2_0 0 cparasitic c=8f
xgate_d2b_0 d2b_0 0 cparasitic c=8f
xgate_d2_1 d2_1 0 cparasitic c=8f
xgate_d2b_1 d2b_1 0 cparasitic c=8f
xgate_d2_2 d2_2 0 cparasitic c=8f
xgate_d2b_2 d2b_2 0 cparasitic c=8f
xgate_d2_3 d2_3 0 cparasitic c=8f
xgate_d2b_3 d2b_3 0 cparasitic c=8f
xgate_d2_4 d2_4 0 cparasitic c=8f
xgate_d2b_4 d2b_4 0 cparasitic c=8f
xgate_d2_5 d2_5 0 cparasitic c=8f
xgate_d2b_5 d2b_5 0 cparasitic c=8f
xgate_d2_6 d2_6 0 cparasitic c=8f
xgate_d2b_6 d2b_6 0 cparasitic c=8f
xgate_d2_7 d2_7 0 cparasitic c=8f
xgate_d2b_7 d2b_7 0 cparasitic c=8f
xgate_d2_8 d2_8 0 cparasitic c=8f
xgate_d2b_8 d2b_8 0 cparasitic c=8f
xgate_d2_9 d2_9 0 cparasitic c=8f
xgate_d2b_9 d2b_9 0 cparasitic c=8f
xgate_d2_10 d2_10 0 cparasitic c=8f
xgate_d2b_10 d2b_10 0 cparasitic c=8f
xgate_d2_11 d2_11 0 cparasitic c=8f
xgate_d2b_11 d2b_11 0 cparasitic c=8f
xgate_d2_12 d2_12 0 cparasitic c=8f
xgate_d2b_12 d2b_12 0 cparasitic c=8f
xgate_d2_13 d2_13 0 cparasitic c=8f
xgate_d2b_13 d2b_13 0 cparasitic c=8f
xgate_d2_14 d2_14 0 cparasitic c=8f
xgate_d2b_14 d2b_14 0 cparasitic c=8f
xgate_d2_15 d2_15 0 cparasitic c=8f
xgate_d2b_15 d2b_15 0 cparasitic c=8f

* stage 2 in the hold phase, loaded by the fifteen flash comparators
rhpa vrefp hpa 100
rhpb vrefn hpb 100
rhna vrefn hna 100
rhnb vrefp hnb 100
xh2 hpa hpa hpa hpa hpa hpa hpa hpa hpb hpb hpb hpb hpb hpb hpb hpb hna hna hna hna hna hna hna hna hnb hnb hnb hnb hnb hnb hnb hnb outph outnh vcmi vcm lo hi lo hi hi lo ibias3 vdd 0 mdac2

* fifteen flash comparators tracking the stage-2 output
xflash0 outph outnh t2 t30 vcmi hi lo hi lo hi hi d3_0 d3b_0 vdd 0 comparator
xflash1 outph outnh t4 t28 vcmi hi lo hi lo hi hi d3_1 d3b_1 vdd 0 comparator
xflash2 outph outnh t6 t26 vcmi hi lo hi lo hi hi d3_2 d3b_2 vdd 0 comparator
xflash3 outph outnh t8 t24 vcmi hi lo hi lo hi hi d3_3 d3b_3 vdd 0 comparator
xflash4 outph outnh t10 t22 vcmi hi lo hi lo hi hi d3_4 d3b_4 vdd 0 comparator
xflash5 outph outnh t12 t20 vcmi hi lo hi lo hi hi d3_5 d3b_5 vdd 0 comparator
xflash6 outph outnh t14 t18 vcmi hi lo hi lo hi hi d3_6 d3b_6 vdd 0 comparator
xflash7 outph outnh t16 t16 vcmi hi lo hi lo hi hi d3_7 d3b_7 vdd 0 comparator
xflash8 outph outnh t18 t14 vcmi hi lo hi lo hi hi d3_8 d3b_8 vdd 0 comparator
xflash9 outph outnh t20 t12 vcmi hi lo hi lo hi hi d3_9 d3b_9 vdd 0 comparator
xflash10 outph outnh t22 t10 vcmi hi lo hi lo hi hi d3_10 d3b_10 vdd 0 comparator
xflash11 outph outnh t24 t8 vcmi hi lo hi lo hi hi d3_11 d3b_11 vdd 0 comparator
xflash12 outph outnh t26 t6 vcmi hi lo hi lo hi hi d3_12 d3b_12 vdd 0 comparator
xflash13 outph outnh t28 t4 vcmi hi lo hi lo hi hi d3_13 d3b_13 vdd 0 comparator
xflash14 outph outnh t30 t2 vcmi hi lo hi lo hi hi d3_14 d3b_14 vdd 0 comparator

* logic inputs on the flash decisions
xgate_d3_0 d3_0 0 cparasitic c=8f
xgate_d3b_0 d3b_0 0 cparasitic c=8f
xgate_d3_1 d3_1 0 cparasitic c=8f
xgate_d3b_1 d3b_1 0 cparasitic c=8f
xgate_d3_2 d3_2 0 cparasitic c=8f
xgate_d3b_2 d3b_2 0 cparasitic c=8f
xgate_d3_3 d3_3 0 cparasitic c=8f
xgate_d3b_3 d3b_3 0 cparasitic c=8f
xgate_d3_4 d3_4 0 cparasitic c=8f
xgate_d3b_4 d3b_4 0 cparasitic c=8f
xgate_d3_5 d3_5 0 cparasitic c=8f
xgate_d3b_5 d3b_5 0 cparasitic c=8f
xgate_d3_6 d3_6 0 cparasitic c=8f
xgate_d3b_6 d3b_6 0 cparasitic c=8f
xgate_d3_7 d3_7 0 cparasitic c=8f
xgate_d3b_7 d3b_7 0 cparasitic c=8f
xgate_d3_8 d3_8 0 cparasitic c=8f
xgate_d3b_8 d3b_8 0 cparasitic c=8f
xgate_d3_9 d3_9 0 cparasitic c=8f
xgate_d3b_9 d3b_9 0 cparasitic c=8f
xgate_d3_10 d3_10 0 cparasitic c=8f
xgate_d3b_10 d3b_10 0 cparasitic c=8f
xgate_d3_11 d3_11 0 cparasitic c=8f
xgate_d3b_11 d3b_11 0 cparasitic c=8f
xgate_d3_12 d3_12 0 cparasitic c=8f
xgate_d3b_12 d3b_12 0 cparasitic c=8f
xgate_d3_13 d3_13 0 cparasitic c=8f
xgate_d3b_13 d3b_13 0 cparasitic c=8f
xgate_d3_14 d3_14 0 cparasitic c=8f
xgate_d3b_14 d3b_14 0 cparasitic c=8f

* DC state of the hold phase
* The summing nodes and the CMFB sense nodes float in the hold phase. A 1 TH inductor closes
* each at DC only, to the level that the reset leaves: summing node vcm - vcmi below its output,
* output sense node vb6 above the output common mode less vcm, first-stage sense node at
* the first-stage common mode. Above 1 kHz they are open. The summing-node offset follows
* the bias cell's vcmi, which moves with the corner.
edcp1 dcp1 0 vol='v(outp1)-v(vcm)+v(vcmi)'
edcn1 dcn1 0 vol='v(outn1)-v(vcm)+v(vcmi)'
ldcp1 dcp1 xs1.topp 1e12
ldcn1 dcn1 xs1.topn 1e12
edcp2 dcp2 0 vol='v(outph)-v(vcm)+v(vcmi)'
edcn2 dcn2 0 vol='v(outnh)-v(vcm)+v(vcmi)'
ldcp2 dcp2 xh2.topp 1e12
ldcn2 dcn2 xh2.topn 1e12
ecm1 cmdc1 0 vol='(v(outp1)+v(outn1))/2-v(vcm)+v(xs1.xota.vb6)'
lcm1 cmdc1 xs1.xota.cmsense 1e12
ecm2 cmdc2 0 vol='(v(outph)+v(outnh))/2-v(vcm)+v(xh2.xota.vb6)'
lcm2 cmdc2 xh2.xota.cmsense 1e12
efs1 fsdc1 0 vol='(v(xs1.xota.o1a)+v(xs1.xota.o1b))/2'
lfs1 fsdc1 xs1.xota.cm1s 1e12
efs2 fsdc2 0 vol='(v(xh2.xota.o1a)+v(xh2.xota.o1b))/2'
lfs2 fsdc2 xh2.xota.cm1s 1e12

* starting point
* The reset-phase load OTA, the two held OTAs and the two bias cells share one operating point
* solve, which can fail from the default start at fast_cold and slow_cold. These nodesets only
* guide the first iterations. The nulling resistors' far ends start at the first-stage level,
* because from 0 V every gmin step found a singular matrix there at slow_cold.
.nodeset v(xbias.vbn)=0.37 v(xbias.vbp)=0.45 v(xbias.sdeg)=0.07 v(xbias.sense)=0.04 v(vcmi)=0.38 v(ibias1)=0.6 v(ibias3)=0.6
.nodeset v(xbiasload.vbn)=0.37 v(xbiasload.vbp)=0.45 v(xbiasload.sdeg)=0.07 v(xbiasload.sense)=0.04 v(vcmispare)=0.38 v(ibias2)=0.6 v(ibspare)=0.6
.nodeset v(xs1.xota.o1a)=0.4 v(xs1.xota.o1b)=0.4 v(xs1.xota.cm1)=0.4 v(xs1.xota.cm1s)=0.4 v(xs1.xota.c1a)=0.2 v(xs1.xota.c1b)=0.2
.nodeset v(xs1.xota.vb6)=0.75 v(xs1.xota.cmsense)=0.75 v(xs1.xota.cmgate)=0.75 v(xs1.xota.tail)=0.8
.nodeset v(xs1.xota.zp)=0.4 v(xs1.xota.zn)=0.4
.nodeset v(xs2.xota.o1a)=0.4 v(xs2.xota.o1b)=0.4 v(xs2.xota.cm1)=0.4 v(xs2.xota.cm1s)=0.4 v(xs2.xota.c1a)=0.2 v(xs2.xota.c1b)=0.2
.nodeset v(xs2.xota.vb6)=0.75 v(xs2.xota.cmsense)=0.75 v(xs2.xota.cmgate)=0.75 v(xs2.xota.tail)=0.8
.nodeset v(xs2.xota.zp)=0.4 v(xs2.xota.zn)=0.4
.nodeset v(xh2.xota.o1a)=0.4 v(xh2.xota.o1b)=0.4 v(xh2.xota.cm1)=0.4 v(xh2.xota.cm1s)=0.4 v(xh2.xota.c1a)=0.2 v(xh2.xota.c1b)=0.2
.nodeset v(xh2.xota.vb6)=0.75 v(xh2.xota.cmsense)=0.75 v(xh2.xota.cmgate)=0.75 v(xh2.xota.tail)=0.8
.nodeset v(xh2.xota.zp)=0.4 v(xh2.xota.zn)=0.4

* latch states
* These nodesets guide each set-reset latch toward a held state. Without them the operating
* point fails at slow_cold, and even with them the latches there end near mid-supply.
.nodeset v(d2_0)=1 v(d2b_0)=0 v(d2_1)=1 v(d2b_1)=0 v(d2_2)=1 v(d2b_2)=0 v(d2_3)=1 v(d2b_3)=0
.nodeset v(d2_4)=1 v(d2b_4)=0 v(d2_5)=1 v(d2b_5)=0 v(d2_6)=1 v(d2b_6)=0 v(d2_7)=1 v(d2b_7)=0
.nodeset v(d2_8)=1 v(d2b_8)=0 v(d2_9)=1 v(d2b_9)=0 v(d2_10)=1 v(d2b_10)=0 v(d2_11)=1 v(d2b_11)=0
.nodeset v(d2_12)=1 v(d2b_12)=0 v(d2_13)=1 v(d2b_13)=0 v(d2_14)=1 v(d2b_14)=0 v(d2_15)=1 v(d2b_15)=0
.nodeset v(d3_0)=1 v(d3b_0)=0 v(d3_1)=1 v(d3b_1)=0 v(d3_2)=1 v(d3b_2)=0 v(d3_3)=1 v(d3b_3)=0
.nodeset v(d3_4)=1 v(d3b_4)=0 v(d3_5)=1 v(d3b_5)=0 v(d3_6)=1 v(d3b_6)=0 v(d3_7)=1 v(d3b_7)=0
.nodeset v(d3_8)=1 v(d3b_8)=0 v(d3_9)=1 v(d3b_9)=0 v(d3_10)=1 v(d3b_10)=0 v(d3_11)=1 v(d3b_11)=0
.nodeset v(d3_12)=1 v(d3b_12)=0 v(d3_13)=1 v(d3b_13)=0 v(d3_14)=1 v(d3b_14)=0

* loop breaks
* Each probe source sits across the rsil link that separates the returning side (summing
* node, sense node) from the forward side (OTA input, PMOS gates). A source in parallel
* with the link sets the voltage across it, so the link does not enter the result.
vpd1p xs1.sump xs1.topp dc 0 ac 0
vpd1n xs1.sumn xs1.topn dc 0 ac 0
ipd1p 0 xs1.topp dc 0 ac 0
ipd1n 0 xs1.topn dc 0 ac 0
vpc1 xs1.xota.cmgate xs1.xota.cmsense dc 0 ac 0
ipc1 0 xs1.xota.cmsense dc 0 ac 0
vpf1 xs1.xota.cm1 xs1.xota.cm1s dc 0 ac 0
ipf1 0 xs1.xota.cm1s dc 0 ac 0
vpd2p xh2.sump xh2.topp dc 0 ac 0
vpd2n xh2.sumn xh2.topn dc 0 ac 0
ipd2p 0 xh2.topp dc 0 ac 0
ipd2n 0 xh2.topn dc 0 ac 0
vpc2 xh2.xota.cmgate xh2.xota.cmsense dc 0 ac 0
ipc2 0 xh2.xota.cmsense dc 0 ac 0
vpf2 xh2.xota.cm1 xh2.xota.cm1s dc 0 ac 0
ipf2 0 xh2.xota.cm1s dc 0 ac 0

.control
* Middlebrook's double injection: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), where Tv = -v(return)/v(forward)
* with the probe source driven and Ti = i(into return side)/i(into forward side) with the current
* source driven. The phase margin is 180 degrees plus the phase of T where |T| falls through 1.
* The unwrapped phase is taken in the turn where it starts at 1 kHz, because on the extracted
* core one loop's phase began a whole turn up and read 452 degrees of margin.
op
print v(outp1) v(outn1) v(outph) v(outnh) v(xs1.sump) v(xh2.sump) v(xs1.xota.o1a) v(xs1.xota.cmgate) v(ibias1) v(vcmi)

* run the stage-1 differential loop
echo "running the stage-1 differential loop"
alter vpd1p acmag=0.5
alter vpd1n acmag=-0.5
ac dec 20 1k 1g
let vret = v(xs1.topp) - v(xs1.topn)
let vfwd = v(xs1.sump) - v(xs1.sumn)
let tv_d1 = -vret / vfwd
alter vpd1p acmag=0
alter vpd1n acmag=0
alter ipd1p acmag=0.5
alter ipd1n acmag=-0.5
ac dec 20 1k 1g
let ifwd = i(vpd1n) - i(vpd1p)
let ti = (1 - ifwd) / ifwd
let tv = ac1.tv_d1
alter ipd1p acmag=0
alter ipd1n acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_d1 = 180 + phcross
let f_d1 = fcross / 1e6
set pm_d1 = "$&pm_d1"
set f_d1 = "$&f_d1"

* run the stage-1 output common-mode loop
echo "running the stage-1 output common-mode loop"
alter vpc1 acmag=1
ac dec 20 1k 1g
let vret = v(xs1.xota.cmsense)
let vfwd = v(xs1.xota.cmgate)
let tv_c1 = -vret / vfwd
alter vpc1 acmag=0
alter ipc1 acmag=1
ac dec 20 1k 1g
let ifwd = -i(vpc1)
let ti = (1 - ifwd) / ifwd
let tv = ac3.tv_c1
alter ipc1 acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_c1 = 180 + phcross
let f_c1 = fcross / 1e6
set pm_c1 = "$&pm_c1"
set f_c1 = "$&f_c1"

* run the stage-1 first-stage common-mode loop
echo "running the stage-1 first-stage common-mode loop"
alter vpf1 acmag=1
ac dec 20 1k 1g
let vret = v(xs1.xota.cm1s)
let vfwd = v(xs1.xota.cm1)
let tv_f1 = -vret / vfwd
alter vpf1 acmag=0
alter ipf1 acmag=1
ac dec 20 1k 1g
let ifwd = -i(vpf1)
let ti = (1 - ifwd) / ifwd
let tv = ac5.tv_f1
alter ipf1 acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_f1 = 180 + phcross
let f_f1 = fcross / 1e6
set pm_f1 = "$&pm_f1"
set f_f1 = "$&f_f1"
let pm_other = ac4.pm_c1
let pm_cm1 = (pm_f1 + pm_other - abs(pm_f1 - pm_other)) / 2
set pm_cm1 = "$&pm_cm1"

* run the stage-2 differential loop
echo "running the stage-2 differential loop"
alter vpd2p acmag=0.5
alter vpd2n acmag=-0.5
ac dec 20 1k 1g
let vret = v(xh2.topp) - v(xh2.topn)
let vfwd = v(xh2.sump) - v(xh2.sumn)
let tv_d2 = -vret / vfwd
alter vpd2p acmag=0
alter vpd2n acmag=0
alter ipd2p acmag=0.5
alter ipd2n acmag=-0.5
ac dec 20 1k 1g
let ifwd = i(vpd2n) - i(vpd2p)
let ti = (1 - ifwd) / ifwd
let tv = ac7.tv_d2
alter ipd2p acmag=0
alter ipd2n acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_d2 = 180 + phcross
let f_d2 = fcross / 1e6
set pm_d2 = "$&pm_d2"
set f_d2 = "$&f_d2"

* run the stage-2 output common-mode loop
echo "running the stage-2 output common-mode loop"
alter vpc2 acmag=1
ac dec 20 1k 1g
let vret = v(xh2.xota.cmsense)
let vfwd = v(xh2.xota.cmgate)
let tv_c2 = -vret / vfwd
alter vpc2 acmag=0
alter ipc2 acmag=1
ac dec 20 1k 1g
let ifwd = -i(vpc2)
let ti = (1 - ifwd) / ifwd
let tv = ac9.tv_c2
alter ipc2 acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_c2 = 180 + phcross
let f_c2 = fcross / 1e6
set pm_c2 = "$&pm_c2"
set f_c2 = "$&f_c2"

* run the stage-2 first-stage common-mode loop
echo "running the stage-2 first-stage common-mode loop"
alter vpf2 acmag=1
ac dec 20 1k 1g
let vret = v(xh2.xota.cm1s)
let vfwd = v(xh2.xota.cm1)
let tv_f2 = -vret / vfwd
alter vpf2 acmag=0
alter ipf2 acmag=1
ac dec 20 1k 1g
let ifwd = -i(vpf2)
let ti = (1 - ifwd) / ifwd
let tv = ac11.tv_f2
alter ipf2 acmag=0
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let tph = tph - 360 * floor(tph[0] / 360 + 0.5)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
let pm_f2 = 180 + phcross
let f_f2 = fcross / 1e6
set pm_f2 = "$&pm_f2"
set f_f2 = "$&f_f2"
let pm_other = ac10.pm_c2
let pm_cm2 = (pm_f2 + pm_other - abs(pm_f2 - pm_other)) / 2
set pm_cm2 = "$&pm_cm2"

* report the common-mode figures as the worse of the two CMFB loops
echo "stage1_pm_deg = $pm_d1"
echo "stage1_cm_pm_deg = $pm_cm1"
echo "stage2_pm_deg = $pm_d2"
echo "stage2_cm_pm_deg = $pm_cm2"
echo "stage1_output_cm_pm_deg = $pm_c1"
echo "stage1_first_cm_pm_deg = $pm_f1"
echo "stage2_output_cm_pm_deg = $pm_c2"
echo "stage2_first_cm_pm_deg = $pm_f2"
echo "stage1_crossover_mhz = $f_d1"
echo "stage2_crossover_mhz = $f_d2"

* CPU time for the run report
rusage time
.endc
.end
