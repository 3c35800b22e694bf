* Stage-2 comparators on the stage-1 MDAC in hold

.include $ROOT/ip/stage1.sp
.include $ROOT/ip/stage2.sp
.include $ROOT/ip/flash.sp
.include $ROOT/ip/adc.sp

* search timing, one comparison a conversion
* Conversion n samples the input at the end of phase 1 of period n, stage 1 holds its residue in
* phase 2 and the stage-2 comparators sample it as phase 2 ends. Their decision, strobed early in
* phase 1 of period n+1, moves the input 60 ns later, before stage 1 samples it again. Conversions
* 0 and 1 only clear the latches and let the bias settle; the step halves every conversion.
.param period=500n
.param firstclock=200n
.param steps=6
.param firststep=1m
.param window=2.5n
.param windowstart={firstclock+2*period+60n}
.param searchend={firstclock+(steps+2)*period+50n}
.param gain={firststep*ln(2)/(period*(1-2**(-window/period)))}
* target 0: stage-2 comparator 13 (taps 27 and 5, +343.75 mV), the outermost that stage 1 reaches
* with r = -1; target 1: comparator 8 (taps 17 and 15, +31.25 mV). The stage-1 input puts the
* residue, 8 vin + Vref/4 with k = 0, on the threshold: 27.34 mV and -11.72 mV.
.param vth_target={target > 0.5 ? 0.03125 : 0.34375}
.param vin_target={(vth_target-0.125)/8}
.csparam vhalf={vdd/2}
.csparam vth_target={vth_target}
.csparam searchend={searchend}
.csparam lastphase={searchend-250n}
.csparam tstop={searchend}

* The tolerances of the converter decks of adc_ramp, which carry the whole converter through the
* strobes; without them this deck stopped with a too small time step at a stage-2 strobe.
.option klu trtol=7 vntol=1e-7 abstol=1e-13

* supply ramp, so the latches and the clock start from the ramp
vsupply vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* references and common mode through their source impedance, ramped with the supply, so that the
* deck starts from all nodes at 0 V (with them at their values from the start, the operating point
* failed at slow_cold)
vrp vrefpsrc 0 pwl(0 0 20n {vrefp})
rrp vrefpsrc vrefp 2
vrn vrefnsrc 0 pwl(0 0 20n {vrefn})
rrn vrefnsrc vrefn 2
vcms vcmsrc 0 pwl(0 0 20n {vcm})
rcm vcmsrc vcm 2

* clock, and the dither bit held low (r = -1) from a logic output
vclock clocksrc 0 pulse(0 {vdd} {firstclock-0.5n} 1n 1n {period/2-1n} {period})
rclock clocksrc clk 50

vr rsrc 0 0
rr rsrc dither 200

* time-step guide, connected to nothing else
* Its corners hold the time step to 1 ns from 8 to 30 ns after every clock edge, where the
* strobes fall at every corner. After a quiet stretch the step had grown to about 1 ns, and the
* first step into a strobe then failed with a too small time step.
vguide guide 0 pwl(0 0 8n 0.0 9n 0.1 10n 0.0 11n 0.1 12n 0.0 13n 0.1 14n 0.0 15n 0.1 16n 0.0 17n 0.1 18n 0.0 19n 0.1 20n 0.0 21n 0.1 22n 0.0 23n 0.1 24n 0.0 25n 0.1 26n 0.0 27n 0.1 28n 0.0 29n 0.1 30n 0.0 {period/2} 0 r=0 td={firstclock-0.5n})

* converter input through 50 ohm a side, moved against the target comparator's decisions
bsearch search 0 i={gain*v(gate)*(2*(target > 0.5 ? v(d2_8) : v(d2_13))/vdd-1)*exp(-ln(2)*(time-windowstart)/period)*u(searchend-time)}
csearch search 0 1
rsearch search 0 1e12
vwindow gate 0 pulse(0 1 {windowstart} 100p 100p {window-100p} {period})
* The levels ramp with vcm's source, so they too start at 0 V.
binp inpsrc 0 v={v(vcmsrc)/vcm*(vcm+vin_target/2)+v(search)/2}
binn innsrc 0 v={v(vcmsrc)/vcm*(vcm-vin_target/2)-v(search)/2}
rinp inpsrc vinp 50
rinn innsrc vinn 50

* the whole converter: stage 1 in hold drives the stage-2 sampling array and its 16 comparators,
* stage 2 drives the flash
xadc vinp vinn vrefp vrefn vcm clk dither d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdd vss adc

.control
save v(search) v(d2_8) v(d2_13) v(xadc.res1p) v(xadc.res1n) v(xadc.p1) v(xadc.p2e) v(xadc.stb2b) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31)
tran 2n $&tstop 0 5n

* residue as the stage-2 comparators sample it after the last step, against the threshold
let res1 = v(xadc.res1p) - v(xadc.res1n)
meas tran tsample when v(xadc.p2e)=$&vhalf fall=1 td=$&lastphase
meas tran residue find res1 at=tsample
let threshold_shift_mv = (residue - vth_target)*1000
let threshold_error_mv = abs(threshold_shift_mv)
print threshold_shift_mv
print threshold_error_mv

* taps at the last stage-2 strobe against their values 10 ns before the plates moved
meas tran tphase when v(xadc.p1)=$&vhalf rise=1 td=$&lastphase
let tquiet = tphase - 10e-9
meas tran tstrobe when v(xadc.stb2b)=$&vhalf fall=1 td=$&lastphase
let tap_error_mv = 0
meas tran quiet1 find v(xadc.t1) at=$&tquiet
meas tran strobe1 find v(xadc.t1) at=$&tstrobe
if 1000*abs(strobe1-quiet1) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe1-quiet1)
end
meas tran quiet2 find v(xadc.t2) at=$&tquiet
meas tran strobe2 find v(xadc.t2) at=$&tstrobe
if 1000*abs(strobe2-quiet2) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe2-quiet2)
end
meas tran quiet3 find v(xadc.t3) at=$&tquiet
meas tran strobe3 find v(xadc.t3) at=$&tstrobe
if 1000*abs(strobe3-quiet3) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe3-quiet3)
end
meas tran quiet4 find v(xadc.t4) at=$&tquiet
meas tran strobe4 find v(xadc.t4) at=$&tstrobe
if 1000*abs(strobe4-quiet4) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe4-quiet4)
end
meas tran quiet5 find v(xadc.t5) at=$&tquiet
meas tran strobe5 find v(xadc.t5) at=$&tstrobe
if 1000*abs(strobe5-quiet5) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe5-quiet5)
end
meas tran quiet6 find v(xadc.t6) at=$&tquiet
meas tran strobe6 find v(xadc.t6) at=$&tstrobe
if 1000*abs(strobe6-quiet6) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe6-quiet6)
end
meas tran quiet7 find v(xadc.t7) at=$&tquiet
meas tran strobe7 find v(xadc.t7) at=$&tstrobe
if 1000*abs(strobe7-quiet7) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe7-quiet7)
end
meas tran quiet8 find v(xadc.t8) at=$&tquiet
meas tran strobe8 find v(xadc.t8) at=$&tstrobe
if 1000*abs(strobe8-quiet8) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe8-quiet8)
end
meas tran quiet9 find v(xadc.t9) at=$&tquiet
meas tran strobe9 find v(xadc.t9) at=$&tstrobe
if 1000*abs(strobe9-quiet9) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe9-quiet9)
end
meas tran quiet10 find v(xadc.t10) at=$&tquiet
meas tran strobe10 find v(xadc.t10) at=$&tstrobe
if 1000*abs(strobe10-quiet10) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe10-quiet10)
end
meas tran quiet11 find v(xadc.t11) at=$&tquiet
meas tran strobe11 find v(xadc.t11) at=$&tstrobe
if 1000*abs(strobe11-quiet11) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe11-quiet11)
end
meas tran quiet12 find v(xadc.t12) at=$&tquiet
meas tran strobe12 find v(xadc.t12) at=$&tstrobe
if 1000*abs(strobe12-quiet12) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe12-quiet12)
end
meas tran quiet13 find v(xadc.t13) at=$&tquiet
meas tran strobe13 find v(xadc.t13) at=$&tstrobe
if 1000*abs(strobe13-quiet13) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe13-quiet13)
end
meas tran quiet14 find v(xadc.t14) at=$&tquiet
meas tran strobe14 find v(xadc.t14) at=$&tstrobe
if 1000*abs(strobe14-quiet14) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe14-quiet14)
end
meas tran quiet15 find v(xadc.t15) at=$&tquiet
meas tran strobe15 find v(xadc.t15) at=$&tstrobe
if 1000*abs(strobe15-quiet15) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe15-quiet15)
end
meas tran quiet16 find v(xadc.t16) at=$&tquiet
meas tran strobe16 find v(xadc.t16) at=$&tstrobe
if 1000*abs(strobe16-quiet16) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe16-quiet16)
end
meas tran quiet17 find v(xadc.t17) at=$&tquiet
meas tran strobe17 find v(xadc.t17) at=$&tstrobe
if 1000*abs(strobe17-quiet17) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe17-quiet17)
end
meas tran quiet18 find v(xadc.t18) at=$&tquiet
meas tran strobe18 find v(xadc.t18) at=$&tstrobe
if 1000*abs(strobe18-quiet18) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe18-quiet18)
end
meas tran quiet19 find v(xadc.t19) at=$&tquiet
meas tran strobe19 find v(xadc.t19) at=$&tstrobe
if 1000*abs(strobe19-quiet19) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe19-quiet19)
end
meas tran quiet20 find v(xadc.t20) at=$&tquiet
meas tran strobe20 find v(xadc.t20) at=$&tstrobe
if 1000*abs(strobe20-quiet20) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe20-quiet20)
end
meas tran quiet21 find v(xadc.t21) at=$&tquiet
meas tran strobe21 find v(xadc.t21) at=$&tstrobe
if 1000*abs(strobe21-quiet21) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe21-quiet21)
end
meas tran quiet22 find v(xadc.t22) at=$&tquiet
meas tran strobe22 find v(xadc.t22) at=$&tstrobe
if 1000*abs(strobe22-quiet22) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe22-quiet22)
end
meas tran quiet23 find v(xadc.t23) at=$&tquiet
meas tran strobe23 find v(xadc.t23) at=$&tstrobe
if 1000*abs(strobe23-quiet23) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe23-quiet23)
end
meas tran quiet24 find v(xadc.t24) at=$&tquiet
meas tran strobe24 find v(xadc.t24) at=$&tstrobe
if 1000*abs(strobe24-quiet24) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe24-quiet24)
end
meas tran quiet25 find v(xadc.t25) at=$&tquiet
meas tran strobe25 find v(xadc.t25) at=$&tstrobe
if 1000*abs(strobe25-quiet25) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe25-quiet25)
end
meas tran quiet26 find v(xadc.t26) at=$&tquiet
meas tran strobe26 find v(xadc.t26) at=$&tstrobe
if 1000*abs(strobe26-quiet26) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe26-quiet26)
end
meas tran quiet27 find v(xadc.t27) at=$&tquiet
meas tran strobe27 find v(xadc.t27) at=$&tstrobe
if 1000*abs(strobe27-quiet27) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe27-quiet27)
end
meas tran quiet28 find v(xadc.t28) at=$&tquiet
meas tran strobe28 find v(xadc.t28) at=$&tstrobe
if 1000*abs(strobe28-quiet28) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe28-quiet28)
end
meas tran quiet29 find v(xadc.t29) at=$&tquiet
meas tran strobe29 find v(xadc.t29) at=$&tstrobe
if 1000*abs(strobe29-quiet29) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe29-quiet29)
end
meas tran quiet30 find v(xadc.t30) at=$&tquiet
meas tran strobe30 find v(xadc.t30) at=$&tstrobe
if 1000*abs(strobe30-quiet30) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe30-quiet30)
end
meas tran quiet31 find v(xadc.t31) at=$&tquiet
meas tran strobe31 find v(xadc.t31) at=$&tstrobe
if 1000*abs(strobe31-quiet31) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe31-quiet31)
end
print tap_error_mv

* CPU time for the run report
rusage time
.endc
.end
