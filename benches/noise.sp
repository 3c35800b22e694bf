noise: input-referred noise of stage 1, hold-phase .noise plus kT/C
.include ../ip/ota.sp
.include ../ip/cdac1.sp
.include ../ip/mdac1_core.sp
.include ../ip/mdac2.sp
.include ../ip/bias.sp
.include ../ip/dac_switches.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp

* The result is an estimate. ngspice has no periodic noise analysis, so the hold phase is
* analysed as a time-invariant circuit and the sampled kT/C terms are added by hand.

* supplies and references, 50 ohm and kit decoupling
vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xdcm vcm 0 cap_cmim w=40u l=40u
vrefpsrc vrefpsrc 0 dc {vrefp} ac 1
rrefp vrefpsrc vrefp 50
xdrefp vrefp 0 cap_cmim w=40u l=40u
vrefnsrc vrefnsrc 0 {vrefn}
rrefn vrefnsrc vrefn 50
xdrefn vrefn 0 cap_cmim w=40u l=40u

* comparator ladder
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* bias and vcmi
xbias ibias1 ibias2 vcmi vdd 0 bias

* phase levels
vhi hi 0 {vdd}
vlo lo 0 0

* DAC switches in the hold phase
* Units 0 to 7 take the positive plates to vrefp and units 8 to 15 to vrefn, the negative
* plates the other way. The dither latch holds while phs is low, so the operating point leaves
* the dither plates on either reference. The DC closure below keeps the residue near zero
* in both states, and the noise is the same. The strobe input is held low, as after a decision,
* so the unit gates stay closed.
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi lo hi lo lo vrefp vrefn vcm vdd 0 dac_switches

* stage 1 in the hold phase
xs1 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd outp1 outn1 vcmi vcm lo hi lo hi hi lo ibias1 vdd 0 mdac1_core

* stage-1 load: stage 2 sampling through its input switches, and sixteen comparators
* Sixteen 500 ohm input switches a side in parallel, as rsil.
xs2swp outp1 s2p 0 rsil w=10u l=43u
xs2swn outn1 s2n 0 rsil w=10u l=43u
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

* DC state of the hold phase
* The summing nodes and the CMFB sense nodes float in the hold phase. A 1 TH inductor closes
* each at DC only, as in ota_loop: summing node vcm - vcmi below its output, output sense node
* vb6 above the output common mode less vcm, first-stage sense node at the first-stage common
* mode. They are noiseless and open over the integration band.
edcp dcp 0 vol='v(outp1)-v(vcm)+v(vcmi)'
edcn dcn 0 vol='v(outn1)-v(vcm)+v(vcmi)'
ldcp dcp xs1.topp 1e12
ldcn dcn xs1.topn 1e12
ecm cmdc 0 vol='(v(outp1)+v(outn1))/2-v(vcm)+v(xs1.xota.vb6)'
lcm cmdc xs1.xota.cmsense 1e12
efs fsdc 0 vol='(v(xs1.xota.o1a)+v(xs1.xota.o1b))/2'
lfs fsdc xs1.xota.cm1s 1e12

* starting point
.nodeset v(xbias.vbn)=0.37 v(xbias.vbp)=0.45 v(xbias.sdeg)=0.07 v(xbias.sense)=0.04 v(vcmi)=0.38 v(ibias1)=0.6 v(ibias2)=0.6
.nodeset v(xs1.xota.o1a)=0.4 v(xs1.xota.o1b)=0.4 v(xs1.xota.cm1)=0.4 v(xs1.xota.cm1s)=0.4 v(xs1.xota.c1a)=0.2 v(xs1.xota.c1b)=0.2
.nodeset v(xs1.xota.vb6)=0.75 v(xs1.xota.cmsense)=0.75 v(xs1.xota.cmgate)=0.75 v(xs1.xota.tail)=0.8
.nodeset v(xs2.xota.o1a)=0.4 v(xs2.xota.o1b)=0.4 v(xs2.xota.cm1)=0.4 v(xs2.xota.cm1s)=0.4 v(xs2.xota.c1a)=0.2 v(xs2.xota.c1b)=0.2
.nodeset v(xs2.xota.vb6)=0.75 v(xs2.xota.cmsense)=0.75 v(xs2.xota.cmgate)=0.75 v(xs2.xota.tail)=0.8

* latch states
* These nodesets guide each set-reset latch toward a held state. Without them the operating
* point of ota_loop fails at slow_cold, and even with them the latches there end near mid-supply.
.nodeset v(d2_0)=1 v(d2b_0)=0 v(d2_1)=1 v(d2b_1)=0 v(d2_2)=1 v(d2b_2)=0 v(d2_3)=1 v(d2b_3)=0
.nodeset v(d2_4)=1 v(d2b_4)=0 v(d2_5)=1 v(d2b_5)=0 v(d2_6)=1 v(d2b_6)=0 v(d2_7)=1 v(d2b_7)=0
.nodeset v(d2_8)=1 v(d2b_8)=0 v(d2_9)=1 v(d2b_9)=0 v(d2_10)=1 v(d2b_10)=0 v(d2_11)=1 v(d2b_11)=0
.nodeset v(d2_12)=1 v(d2b_12)=0 v(d2_13)=1 v(d2b_13)=0 v(d2_14)=1 v(d2b_14)=0 v(d2_15)=1 v(d2b_15)=0

* circuit temperature, read back for the kT/C terms
btemp tcelsius 0 v=temper

.control
* run the operating point
op
print v(outp1) v(outn1) v(xs1.sump) v(vcmi) v(ibias1) v(bp0) v(bp8) v(bpd) v(bnd) v(tcelsius)
let tkelvin = v(tcelsius) + 273.15
set tkelvin = "$&tkelvin"

* Integrate from 1 kHz, the bin spacing of a 2048-point record at 2 MS/s, to 10 GHz, far
* above every pole. Below 1 kHz the gate leakage noise piles up on the floating summing nodes,
* which the real circuit resets every cycle. KLU is left off because it breaks .noise.
echo "running the hold-phase noise"
noise v(outp1,outn1) vrefpsrc dec 20 1k 10g
let outnoise = onoise_total

* refer to the input and add kT/C
* Stage 1 samples on Cs and Cd, and the summing-node reset adds its kT/C on all that the
* node sees. Stage 2 reuses the same OTA, so it has the same input capacitance.
* The stage-2 comparators enter the .noise run as load on the OTA output, together with the
* thermal noise of their switches as it reaches that output. Their own kT/C is left out,
* because it only moves the stage-2 decisions, which the stage-2 redundancy absorbs.
let boltzmann = 1.380649e-23
let kt = boltzmann * $tkelvin
let cs1 = 16 * 240e-15
let cf1 = 480e-15
let cd1 = 120e-15
let cin = 200e-15
let cs2 = 16 * 40e-15
let cf2 = 80e-15
let ota = outnoise / 8
let ktc1 = sqrt(2 * kt * (cs1 + cf1 + cd1 + cin) / cs1^2)
let ktc2 = sqrt(2 * kt * (cs2 + cf2 + cin) / cs2^2) / 8
let total = sqrt(ota^2 + ktc1^2 + ktc2^2)

let ota_uvrms = ota * 1e6
let ktc1_uvrms = ktc1 * 1e6
let ktc2_uvrms = ktc2 * 1e6
let input_uvrms = total * 1e6
echo "temperature_k = $tkelvin"
echo "ota_uvrms = $&ota_uvrms"
echo "ktc1_uvrms = $&ktc1_uvrms"
echo "ktc2_uvrms = $&ktc2_uvrms"
echo "input_uvrms = $&input_uvrms"

* CPU time for the run report
rusage time
.endc
.end
