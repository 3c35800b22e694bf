mdac1_settling: stage-1 residue settling against a long hold phase
.include ../ip/ota.sp
.include ../ip/cdac1.sp
.include ../ip/mdac1_core.sp
.include ../ip/mdac2.sp
.include ../ip/bias.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp

* timing
* Both stages start in reset so the operating point is defined, stage 2 then samples the
* reset stage-1 output and amplifies in phi1. tamp is the stage-1 hold phase.
* phi1 and phi2 overlap for the first 10 ns, when the stage-2 comparators join the ladder to
* the reset stage-1 output. The ladder has settled long before phi2 rises at t2r.
.param tamp=240n
.param t1f=240n t2r=250n t2f={250n+tamp}
.param tedge=1n tearly=2n

* solver
* KLU runs this deck with its 31 comparator loads about 10% faster than the default solver.
.option klu

* input for a 0.5 V residue
* Eight units per side go to vrefp and eight to vrefn and the dither cell adds -Vref/4,
* so an input of 78.125 mV gives 8 x 78.125 mV - 125 mV = 0.5 V.
.param vind=78.125m
.param vinp={vcm+vind/2} vinn={vcm-vind/2}

* supplies and references, 50 ohm and kit decoupling
vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xdcm vcm 0 cap_cmim w=40u l=40u
vrefpsrc vrefpsrc 0 {vrefp}
rrefp vrefpsrc vrefp 50
xdrefp vrefp 0 cap_cmim w=40u l=40u
vrefnsrc vrefnsrc 0 {vrefn}
rrefn vrefnsrc vrefn 50
xdrefn vrefn 0 cap_cmim w=40u l=40u

* comparator ladder
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* bias and vcmi
xbias ibias1 ibias2 vcmi vdd 0 bias

* clock phases, 1 ns edges
vphi1 phi1 0 pwl(0 {vdd} {t1f} {vdd} {t1f+tedge} 0)
vphi1b phi1b 0 pwl(0 0 {t1f} 0 {t1f+tedge} {vdd})
vphi1e phi1e 0 pwl(0 {vdd} {t1f-tearly} {vdd} {t1f-tearly+tedge} 0)
vphi1eb phi1eb 0 pwl(0 0 {t1f-tearly} 0 {t1f-tearly+tedge} {vdd})
vphi2 phi2 0 pwl(0 {vdd} 10n {vdd} 11n 0 {t2r} 0 {t2r+tedge} {vdd} {t2f} {vdd} {t2f+tedge} 0)
vphi2b phi2b 0 pwl(0 0 10n 0 11n {vdd} {t2r} {vdd} {t2r+tedge} 0 {t2f} 0 {t2f+tedge} {vdd})
vphi2e phi2e 0 pwl(0 {vdd} 8n {vdd} 9n 0 {t2r} 0 {t2r+tedge} {vdd} {t2f-tearly} {vdd} {t2f-tearly+tedge} 0)
vphi2eb phi2eb 0 pwl(0 0 8n 0 9n {vdd} {t2r} {vdd} {t2r+tedge} 0 {t2f-tearly} 0 {t2f-tearly+tedge} {vdd})

* comparator strobes through kit inverters
* Each strobe falls 15 ns after its settle phase rises, once the taps have settled, and rises as that phase falls.
vstb2 stb2 0 pwl(0 0 15n 0 {15n+tedge} {vdd} {t1f} {vdd} {t1f+tedge} 0)
xstb2b stb2b stb2 vdd 0 sg13g2_inv_4
vstb1 stb1 0 pwl(0 0 {t2r+15n} 0 {t2r+15n+tedge} {vdd} {t2f} {vdd} {t2f+tedge} 0)
xstb1b stb1b stb1 vdd 0 sg13g2_inv_4

* stage-1 bottom plates
* Each group of eight units is driven through 100 ohm, eight 400 ohm switches in parallel and
* 50 ohm of reference, the dither cell through 450 ohm. The input is held through the gap, the
* DAC levels follow in phi2.
vbpa bpas 0 pwl(0 {vinp} {t2r} {vinp} {t2r+tedge} {vrefp})
vbpb bpbs 0 pwl(0 {vinp} {t2r} {vinp} {t2r+tedge} {vrefn})
vbpd bpds 0 pwl(0 {vcm} {t2r} {vcm} {t2r+tedge} {vrefp})
vbna bnas 0 pwl(0 {vinn} {t2r} {vinn} {t2r+tedge} {vrefn})
vbnb bnbs 0 pwl(0 {vinn} {t2r} {vinn} {t2r+tedge} {vrefp})
vbnd bnds 0 pwl(0 {vcm} {t2r} {vcm} {t2r+tedge} {vrefn})
rbpa bpas bpa 100
rbpb bpbs bpb 100
rbpd bpds bpd 450
rbna bnas bna 100
rbnb bnbs bnb 100
rbnd bnds bnd 450

* stage 1
xs1 bpa bpa bpa bpa bpa bpa bpa bpa bpb bpb bpb bpb bpb bpb bpb bpb bpd bna bna bna bna bna bna bna bna bnb bnb bnb bnb bnb bnb bnb bnb bnd outp1 outn1 vcmi vcm phi1 phi1b phi1e phi1eb phi2 phi2b ibias1 vdd 0 mdac1_core

* stage-1 load: stage-2 sampling network through its input switches
* Sixteen 500 ohm input switches a side in parallel.
rs2p outp1 s2p 31
rs2n outn1 s2n 31
xs2 s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n outp2 outn2 vcmi vcm phi2 phi2b phi2e phi2eb phi1 phi1b ibias2 vdd 0 mdac2

* stage-1 load: sixteen stage-2 comparators, tracking in phi2
xcmp0 outp1 outn1 t1 t31 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_0 d2b_0 vdd 0 comparator
xcmp1 outp1 outn1 t3 t29 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_1 d2b_1 vdd 0 comparator
xcmp2 outp1 outn1 t5 t27 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_2 d2b_2 vdd 0 comparator
xcmp3 outp1 outn1 t7 t25 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_3 d2b_3 vdd 0 comparator
xcmp4 outp1 outn1 t9 t23 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_4 d2b_4 vdd 0 comparator
xcmp5 outp1 outn1 t11 t21 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_5 d2b_5 vdd 0 comparator
xcmp6 outp1 outn1 t13 t19 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_6 d2b_6 vdd 0 comparator
xcmp7 outp1 outn1 t15 t17 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_7 d2b_7 vdd 0 comparator
xcmp8 outp1 outn1 t17 t15 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_8 d2b_8 vdd 0 comparator
xcmp9 outp1 outn1 t19 t13 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_9 d2b_9 vdd 0 comparator
xcmp10 outp1 outn1 t21 t11 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_10 d2b_10 vdd 0 comparator
xcmp11 outp1 outn1 t23 t9 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_11 d2b_11 vdd 0 comparator
xcmp12 outp1 outn1 t25 t7 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_12 d2b_12 vdd 0 comparator
xcmp13 outp1 outn1 t27 t5 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_13 d2b_13 vdd 0 comparator
xcmp14 outp1 outn1 t29 t3 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_14 d2b_14 vdd 0 comparator
xcmp15 outp1 outn1 t31 t1 vcmi phi2 phi2b phi2e phi1 phi1b stb2b d2_15 d2b_15 vdd 0 comparator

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

* stage-2 load: fifteen flash comparators, tracking in phi1
xflash0 outp2 outn2 t2 t30 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_0 d3b_0 vdd 0 comparator
xflash1 outp2 outn2 t4 t28 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_1 d3b_1 vdd 0 comparator
xflash2 outp2 outn2 t6 t26 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_2 d3b_2 vdd 0 comparator
xflash3 outp2 outn2 t8 t24 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_3 d3b_3 vdd 0 comparator
xflash4 outp2 outn2 t10 t22 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_4 d3b_4 vdd 0 comparator
xflash5 outp2 outn2 t12 t20 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_5 d3b_5 vdd 0 comparator
xflash6 outp2 outn2 t14 t18 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_6 d3b_6 vdd 0 comparator
xflash7 outp2 outn2 t16 t16 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_7 d3b_7 vdd 0 comparator
xflash8 outp2 outn2 t18 t14 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_8 d3b_8 vdd 0 comparator
xflash9 outp2 outn2 t20 t12 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_9 d3b_9 vdd 0 comparator
xflash10 outp2 outn2 t22 t10 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_10 d3b_10 vdd 0 comparator
xflash11 outp2 outn2 t24 t8 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_11 d3b_11 vdd 0 comparator
xflash12 outp2 outn2 t26 t6 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_12 d3b_12 vdd 0 comparator
xflash13 outp2 outn2 t28 t4 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_13 d3b_13 vdd 0 comparator
xflash14 outp2 outn2 t30 t2 vcmi phi1 phi1b phi1e phi2 phi2b stb1b d3_14 d3b_14 vdd 0 comparator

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

* latch states
* These nodesets guide each set-reset latch toward a held state. Without them the operating
* point of ota_loop fails at slow_cold, and even with them the latches there end near mid-supply.
.nodeset v(d2_0)=1 v(d2b_0)=0 v(d2_1)=1 v(d2b_1)=0 v(d2_2)=1 v(d2b_2)=0 v(d2_3)=1 v(d2b_3)=0
.nodeset v(d2_4)=1 v(d2b_4)=0 v(d2_5)=1 v(d2b_5)=0 v(d2_6)=1 v(d2b_6)=0 v(d2_7)=1 v(d2b_7)=0
.nodeset v(d2_8)=1 v(d2b_8)=0 v(d2_9)=1 v(d2b_9)=0 v(d2_10)=1 v(d2b_10)=0 v(d2_11)=1 v(d2b_11)=0
.nodeset v(d2_12)=1 v(d2b_12)=0 v(d2_13)=1 v(d2b_13)=0 v(d2_14)=1 v(d2b_14)=0 v(d2_15)=1 v(d2b_15)=0
.nodeset v(d3_0)=1 v(d3b_0)=0 v(d3_1)=1 v(d3b_1)=0 v(d3_2)=1 v(d3b_2)=0 v(d3_3)=1 v(d3b_3)=0
.nodeset v(d3_4)=1 v(d3b_4)=0 v(d3_5)=1 v(d3b_5)=0 v(d3_6)=1 v(d3b_6)=0 v(d3_7)=1 v(d3b_7)=0
.nodeset v(d3_8)=1 v(d3b_8)=0 v(d3_9)=1 v(d3b_9)=0 v(d3_10)=1 v(d3b_10)=0 v(d3_11)=1 v(d3b_11)=0
.nodeset v(d3_12)=1 v(d3b_12)=0 v(d3_13)=1 v(d3b_13)=0 v(d3_14)=1 v(d3b_14)=0

.control
save outp1 outn1

* run the normal hold phase
tran 0.2n 495n
let vdiff = v(outp1) - v(outn1)
let vcommon = (v(outp1) + v(outn1)) / 2
meas tran vres find vdiff at=488n
meas tran vcmout find vcommon at=488n
set vcmout = "$&vcmout"

* run a hold phase ten times longer for the settled value
set vnormal = "$&vres"
alterparam tamp=2400n
reset
tran 0.5n 2655n
let vdiff = v(outp1) - v(outn1)
meas tran vsettled find vdiff at=2648n

let residue = vsettled
let error = abs($vnormal - vsettled) / 8 * 1000
echo "residue_v = $&residue"
echo "error_mv = $&error"
echo "output_cm_v = $vcmout"

* CPU time for the run report
rusage time
.endc
.end
