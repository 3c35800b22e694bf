mdac1_settling: stage-1 residue settling against a long hold phase
.include ../ip/ota.sp
.include ../ip/cdac1.sp
.include ../ip/mdac1_core.sp
.include ../ip/mdac2.sp
.include ../ip/bias.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp
.include ../ip/bootstrap.sp
.include ../ip/dac_switches.sp
.include ../ip/clockgen.sp

* timing
* The supply ramps over 20 ns with clk high, so stage 1 tracks the input and its summing nodes
* reset until clk falls at tsample. thold is the time clk stays low, the stage-1 hold phase.
* The first reset lasts 1 us, because the OTA's output common mode recovers from the ramp with
* a time constant of about 350 ns at slow_cold, where its reset switches barely conduct at vcm.
* A deck that starts from its operating point with clk high does not find one, because the stage-2
* summing nodes float while stage 2 amplifies.
.param tramp=20n tsample=1000n thold=250n
.param tclkr={tsample+thold}
.csparam vhalf={vdd/2}
.csparam tsample={tsample}
.csparam thold={thold}

* solver
* KLU and the converter decks' tolerances, which carry the decks through the strobes of the
* switched-capacitor comparators.
.option klu trtol=7 vntol=1e-7 abstol=1e-13

* input for a 0.5 V residue
* Fourteen units per side go to vrefp and two to vrefn (k = 6) and the dither cell adds -Vref/4,
* so an input of 453.125 mV gives 8 x 453.125 mV - 6 x 0.5 V - 125 mV = 0.5 V.
.param vind=453.125m
.param vinp={vcm+vind/2} vinn={vcm-vind/2}

* supply, references and common mode through 2 ohm, ramped together
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vcmsrc vcmsrc 0 pwl(0 0 {tramp} {vcm})
rcm vcmsrc vcm 2
vrefpsrc vrefpsrc 0 pwl(0 0 {tramp} {vrefp})
rrefp vrefpsrc vrefp 2
vrefnsrc vrefnsrc 0 pwl(0 0 {tramp} {vrefn})
rrefn vrefnsrc vrefn 2

* input through 50 ohm a side
vinpsrc vinpsrc 0 pwl(0 0 {tramp} {vinp})
rinp vinpsrc vinp 50
vinnsrc vinnsrc 0 pwl(0 0 {tramp} {vinn})
rinn vinnsrc vinn 50

* clock through 50 ohm with 1 ns edges, and the dither bit held high from a logic output
vclk clksrc 0 pwl(0 0 {tramp} {vdd} {tsample-0.5n} {vdd} {tsample+0.5n} 0 {tclkr-0.5n} 0 {tclkr+0.5n} {vdd})
rclk clksrc clk 50
vr rsrc 0 pwl(0 0 {tramp} {vdd})
rr rsrc dither 200

* clock phases, comparator ladder, bias and vcmi
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd 0 clockgen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder
xbias ibias1 ibias2 vcmi vdd 0 bias

* stage-1 decisions
* Kit inverters on the stage-1 strobe stand in for the comparators' set-reset latches. Every unit
* holds 0 from the last conversion, the opposite full-scale code (k = -8), until the strobe. Units
* 0 to 13 then turn to 1 and units 14 and 15 stay at 0, as from -480 mV to +402.75 mV in the converter.
xdeca da stb1b vdd 0 sg13g2_inv_2
xdecab dab da vdd 0 sg13g2_inv_2
xwda da 0 cparasitic c=20f
xwdab dab 0 cparasitic c=20f

* stage-1 input switches, reference switches and core
xbootp vinp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 p1 p1b vdd 0 bootstrap
xbootn vinn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 p1 p1b vdd 0 bootstrap
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd da da da da da da da da da da da da da da 0 0 dab dab dab dab dab dab dab dab dab dab dab dab dab dab vdd vdd dither p1 p2 p2b stb1b vrefp vrefn vcm vdd 0 dac_switches
xs1 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd outp1 outn1 vcmi vcm p1 p1b p1e p1eb p2 p2b ibias1 vdd 0 mdac1_core

* stage-1 load: stage-2 sampling network through its input switches
* Sixteen 500 ohm input switches a side in parallel.
rs2p outp1 s2p 31
rs2n outn1 s2n 31
xs2 s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2p s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n s2n outp2 outn2 vcmi vcm p2 p2b p2e p2eb p1 p1b ibias2 vdd 0 mdac2

* stage-1 load: sixteen stage-2 comparators, tracking in p2
xcmp0 outp1 outn1 t1 t31 vcmi p2 p2b p2e p1 p1b stb2b d2_0 d2b_0 vdd 0 comparator
xcmp1 outp1 outn1 t3 t29 vcmi p2 p2b p2e p1 p1b stb2b d2_1 d2b_1 vdd 0 comparator
xcmp2 outp1 outn1 t5 t27 vcmi p2 p2b p2e p1 p1b stb2b d2_2 d2b_2 vdd 0 comparator
xcmp3 outp1 outn1 t7 t25 vcmi p2 p2b p2e p1 p1b stb2b d2_3 d2b_3 vdd 0 comparator
xcmp4 outp1 outn1 t9 t23 vcmi p2 p2b p2e p1 p1b stb2b d2_4 d2b_4 vdd 0 comparator
xcmp5 outp1 outn1 t11 t21 vcmi p2 p2b p2e p1 p1b stb2b d2_5 d2b_5 vdd 0 comparator
xcmp6 outp1 outn1 t13 t19 vcmi p2 p2b p2e p1 p1b stb2b d2_6 d2b_6 vdd 0 comparator
xcmp7 outp1 outn1 t15 t17 vcmi p2 p2b p2e p1 p1b stb2b d2_7 d2b_7 vdd 0 comparator
xcmp8 outp1 outn1 t17 t15 vcmi p2 p2b p2e p1 p1b stb2b d2_8 d2b_8 vdd 0 comparator
xcmp9 outp1 outn1 t19 t13 vcmi p2 p2b p2e p1 p1b stb2b d2_9 d2b_9 vdd 0 comparator
xcmp10 outp1 outn1 t21 t11 vcmi p2 p2b p2e p1 p1b stb2b d2_10 d2b_10 vdd 0 comparator
xcmp11 outp1 outn1 t23 t9 vcmi p2 p2b p2e p1 p1b stb2b d2_11 d2b_11 vdd 0 comparator
xcmp12 outp1 outn1 t25 t7 vcmi p2 p2b p2e p1 p1b stb2b d2_12 d2b_12 vdd 0 comparator
xcmp13 outp1 outn1 t27 t5 vcmi p2 p2b p2e p1 p1b stb2b d2_13 d2b_13 vdd 0 comparator
xcmp14 outp1 outn1 t29 t3 vcmi p2 p2b p2e p1 p1b stb2b d2_14 d2b_14 vdd 0 comparator
xcmp15 outp1 outn1 t31 t1 vcmi p2 p2b p2e p1 p1b stb2b d2_15 d2b_15 vdd 0 comparator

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

* stage-2 load: fifteen flash comparators, tracking in p1
xflash0 outp2 outn2 t2 t30 vcmi p1 p1b p1e p2 p2b stb1b d3_0 d3b_0 vdd 0 comparator
xflash1 outp2 outn2 t4 t28 vcmi p1 p1b p1e p2 p2b stb1b d3_1 d3b_1 vdd 0 comparator
xflash2 outp2 outn2 t6 t26 vcmi p1 p1b p1e p2 p2b stb1b d3_2 d3b_2 vdd 0 comparator
xflash3 outp2 outn2 t8 t24 vcmi p1 p1b p1e p2 p2b stb1b d3_3 d3b_3 vdd 0 comparator
xflash4 outp2 outn2 t10 t22 vcmi p1 p1b p1e p2 p2b stb1b d3_4 d3b_4 vdd 0 comparator
xflash5 outp2 outn2 t12 t20 vcmi p1 p1b p1e p2 p2b stb1b d3_5 d3b_5 vdd 0 comparator
xflash6 outp2 outn2 t14 t18 vcmi p1 p1b p1e p2 p2b stb1b d3_6 d3b_6 vdd 0 comparator
xflash7 outp2 outn2 t16 t16 vcmi p1 p1b p1e p2 p2b stb1b d3_7 d3b_7 vdd 0 comparator
xflash8 outp2 outn2 t18 t14 vcmi p1 p1b p1e p2 p2b stb1b d3_8 d3b_8 vdd 0 comparator
xflash9 outp2 outn2 t20 t12 vcmi p1 p1b p1e p2 p2b stb1b d3_9 d3b_9 vdd 0 comparator
xflash10 outp2 outn2 t22 t10 vcmi p1 p1b p1e p2 p2b stb1b d3_10 d3b_10 vdd 0 comparator
xflash11 outp2 outn2 t24 t8 vcmi p1 p1b p1e p2 p2b stb1b d3_11 d3b_11 vdd 0 comparator
xflash12 outp2 outn2 t26 t6 vcmi p1 p1b p1e p2 p2b stb1b d3_12 d3b_12 vdd 0 comparator
xflash13 outp2 outn2 t28 t4 vcmi p1 p1b p1e p2 p2b stb1b d3_13 d3b_13 vdd 0 comparator
xflash14 outp2 outn2 t30 t2 vcmi p1 p1b p1e p2 p2b stb1b d3_14 d3b_14 vdd 0 comparator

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

.control
save v(outp1) v(outn1) v(p2) v(p2e) v(stb1b) v(xdac.connect)

* run the normal hold phase
let tstop = tsample + thold + 10n
tran 0.2n $&tstop
let vdiff = v(outp1) - v(outn1)
let vcommon = (v(outp1) + v(outn1)) / 2
meas tran tp2 when v(p2)=vhalf rise=1 from=tsample
meas tran tstrobe when v(stb1b)=vhalf fall=1 from=tp2
meas tran tconnect when v(xdac.connect)=vhalf rise=1 from=tp2
meas tran tend when v(p2e)=vhalf fall=1 from=tconnect
meas tran vres find vdiff at=tend
meas tran vcmout find vcommon at=tend
let strobe_ns = (tstrobe - tp2) * 1e9
let connect_ns = (tconnect - tp2) * 1e9
let hold_ns = (tend - tconnect) * 1e9
set vnormal = "$&vres"
set vcmout = "$&vcmout"
set strobe = "$&strobe_ns"
set connect = "$&connect_ns"
set hold = "$&hold_ns"

* run a hold phase ten times longer for the settled value
let tstop = tsample + 10 * thold + 10n
alterparam thold=2500n
reset
tran 0.5n $&tstop
let vdiff = v(outp1) - v(outn1)
meas tran tp2long when v(p2)=vhalf rise=1 from=tsample
meas tran tendlong when v(p2e)=vhalf fall=1 from=tp2long
meas tran vsettled find vdiff at=tendlong

let residue = vsettled
let error = abs($vnormal - vsettled) / 8 * 1000
echo "residue_v = $&residue"
echo "error_mv = $&error"
echo "output_cm_v = $vcmout"
echo "strobe_ns = $strobe"
echo "connect_ns = $connect"
echo "hold_ns = $hold"

* CPU time for the run report
rusage time
.endc
.end
