* Stage-2 comparators on the stage-1 MDAC in hold

.include $ROOT/ip/stage1.sp
.include $ROOT/ip/stage2.sp
.include $ROOT/ip/flash.sp
.include $ROOT/ip/adc.sp
.include strobe_guide.sp

* search timing, one comparison a conversion
* Conversion n samples the input at the end of phase 1 of period n, stage 1 holds its residue in
* phase 2 and the stage-2 comparators sample it as phase 2 ends. Their decision, strobed early in
* phase 1 of period n+1, moves the input 60 ns later, before stage 1 samples it again. The first
* conversion counts, and the step halves every conversion. The last step is not converted but
* taken from the last decision, half the bracket that decision leaves, at the stage's gain of 8.
* Five decisions reach 7.75 mV either side on the residue and end within 0.25 mV of the
* threshold; a threshold beyond that reach fails the run rather than print the clipped end.
.param period=500n
.param firstclock=200n
.param steps=5
.param firststep=0.5m
.param window=2.5n
.param windowstart={firstclock+period+60n}
.param searchend={windowstart+(steps-2)*period+window+2n}
.param decided={firstclock+steps*period+60n}
.param gain={firststep*ln(2)/(period*(1-2**(-window/period)))}
* target 0: stage-2 comparator 13 (taps 27 and 5, +343.75 mV), the outermost that stage 1 reaches
* with r = -1; target 1: comparator 8 (taps 17 and 15, +31.25 mV). The stage-1 input puts the
* residue, 8 vin + Vref/4 with k = 0, on the threshold: 27.34 mV and -11.72 mV.
.param vth_target={target > 0.5 ? 0.03125 : 0.34375}
.param vin_target={(vth_target-0.125)/8}
.csparam vhalf={vdd/2}
.csparam vth_target={vth_target}
.csparam target_index={target}
.csparam decided={decided}
.csparam lastphase={firstclock+steps*period-100n}
.csparam tquiet={firstclock+steps*period-2.5n}
.csparam tstop={decided+2n}
.csparam laststep={firststep*2**(1-steps)}
.csparam reach={firststep*(2-2**(1-steps))}
.csparam reach_mv={8000*firststep*(2-2**(1-steps))}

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
save v(search) v(d2_8) v(d2_13) v(xadc.res1p) v(xadc.res1n) v(xadc.p2e) v(xadc.stb2b) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31)
tran 2n $&tstop 0 5n

* last decision, 60 ns after its clock edge
if target_index > 0.5
  meas tran decision find v(d2_8) at=$&decided
else
  meas tran decision find v(d2_13) at=$&decided
end
meas tran searched find v(search) at=$&decided
let lastmove = (decision/vhalf - 1)*laststep

* residue as the stage-2 comparators sample it for the last decision, against the threshold
let res1 = v(xadc.res1p) - v(xadc.res1n)
meas tran tsample when v(xadc.p2e)=$&vhalf fall=1 td=$&lastphase
meas tran residue find res1 at=tsample
let shift_mv = (residue - vth_target - 8*lastmove)*1000

* keep the figure only if the search stayed inside its reach
* Only a search whose decisions all went one way ends at its full reach.
let search_mv = (searched - lastmove)*1000
print search_mv
if abs(search_mv) > 1000*(reach - laststep)
  echo "comparator_array_hold: search out of range, threshold beyond $&reach_mv mV on the residue"
else
  let threshold_shift_mv = shift_mv
end
let threshold_error_mv = abs(threshold_shift_mv)
print threshold_shift_mv
print threshold_error_mv

* taps at the last stage-2 strobe against their values before the clock edge
* The reference lies before phase 2 falls, where the stage-1 and flash plates leave the taps. At
* slow_cold phase 2 falls 10.2 ns before phase 1 rises, and a reference 10 ns before phase 1 met
* the turn-off kick of their settle switches, which lifts the taps by up to 1.7 mV for about 1 ns.
meas tran tstrobe when v(xadc.stb2b)=$&vhalf fall=1 td=$&lastphase
let tap_error_mv = 0
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran quiet$tap find v(xadc.t$tap) at=$&tquiet
  meas tran strobe$tap find v(xadc.t$tap) at=$&tstrobe
  if 1000*abs(strobe$tap - quiet$tap) > tap_error_mv
    let tap_error_mv = 1000*abs(strobe$tap - quiet$tap)
  end
end
print tap_error_mv

* CPU time for the run report
rusage time
.endc
.end
