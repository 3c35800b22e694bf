* Comparator offset at the outer and inner tap pairs

.include ../ip/comparator.sp
.include ../ip/bias.sp

* search timing, one comparison every 40 ns
* Each cycle tracks for 20 ns, samples, moves the plates to the taps at 23 ns and strobes
* 10 ns later, as the clock generator does in phase 2.
.param period=40n
.param strobes=12
.param firststep=16m
.param window=2.5n
.param windowstart=36.5n
.param searchend={(strobes+1)*period}
.param gain={firststep*ln(2)/(period*(1-2**(-window/period)))}
.csparam vhalf={vdd/2}
.csparam searchend={searchend}
.csparam period={period}
.csparam tstop={searchend+3*period}

* supplies, the comparators on their own source
vsupply vdd 0 {vdd}
vcomp vddcomp 0 {vdd}

* top-plate bias from the bias cell, its OTA sinks on the supply
xbias vdd vdd vcmi vdd 0 bias

* outer taps as the ladder shows them, 50 ohm and 2 pF of decoupling
vtap31 tap31src 0 {vrefn+31*(vrefp-vrefn)/32}
vtap1 tap1src 0 {vrefn+(vrefp-vrefn)/32}
rtap31 tap31src tap31 50
rtap1 tap1src tap1 50
xdec31 tap31 0 cap_cmim w=36.5u l=36.5u
xdec1 tap1 0 cap_cmim w=36.5u l=36.5u

* inner taps, threshold 31.25 mV
vtap17 tap17src 0 {vrefn+17*(vrefp-vrefn)/32}
vtap15 tap15src 0 {vrefn+15*(vrefp-vrefn)/32}
rtap17 tap17src tap17 50
rtap15 tap15src tap15 50
xdec17 tap17 0 cap_cmim w=36.5u l=36.5u
xdec15 tap15 0 cap_cmim w=36.5u l=36.5u

* phases through kit inverters
vtracksrc trackin 0 pulse({vdd} 0 21n 200p 200p 19n {period})
xtrackb trackb trackin vdd 0 sg13g2_inv_2
xtrack track trackb vdd 0 sg13g2_inv_2
vsamplesrc samplein 0 pulse(0 {vdd} 20n 200p 200p 20n {period})
xsample sample samplein vdd 0 sg13g2_inv_2
vsettlesrc settlein 0 pulse(0 {vdd} 23n 200p 200p 15n {period})
xsettle settleb settlein vdd 0 sg13g2_inv_2
xsettleb settle settleb vdd 0 sg13g2_inv_2
vstrobesrc strobein 0 pulse(0 {vdd} 33n 200p 200p 5n {period})
xstrobe strobeb strobein vdd 0 sg13g2_inv_4

* Binary search for each threshold. The input moves against each decision by a step
* that halves every comparison, 12 comparisons to 4 uV. The first comparison only
* clears the latch from its power-up state.
vwindow gate 0 pulse(0 1 {period+windowstart} 100p 100p {window-100p} {period})
bsearchout searchout 0 i={gain*v(gate)*(2*v(qout)/vdd-1)*exp(-ln(2)*(time-period-windowstart)/period)*u(searchend-time)}
csearchout searchout 0 1
rsearchout searchout 0 1e12
bsearchin searchin 0 i={gain*v(gate)*(2*v(qin)/vdd-1)*exp(-ln(2)*(time-period-windowstart)/period)*u(searchend-time)}
csearchin searchin 0 1
rsearchin searchin 0 1e12

* after the search, +5 mV sets q, then -1 mV and +1 mV time the decisions
* Each step lands at 38 ns in a cycle, after that cycle's strobe and before the next tracking.
vprobe probe 0 pwl(0 0 {searchend-2n} 0 {searchend-1.9n} 5m {searchend+period-2n} 5m
+ {searchend+period-1.9n} -1m {searchend+2*period-2n} -1m {searchend+2*period-1.9n} 1m)

* differential drives at 0.6 V common mode, 100 ohm and 2 pF like an OTA output
bdriveoutp driveoutp 0 v={vcm+(0.46875+v(searchout)+v(probe))/2}
bdriveoutn driveoutn 0 v={vcm-(0.46875+v(searchout)+v(probe))/2}
rsrcoutp driveoutp inoutp 100
rsrcoutn driveoutn inoutn 100
xloadoutp inoutp 0 cap_cmim w=36.5u l=36.5u
xloadoutn inoutn 0 cap_cmim w=36.5u l=36.5u
bdriveinp driveinp 0 v={vcm+(0.03125+v(searchin)+v(probe))/2}
bdriveinn driveinn 0 v={vcm-(0.03125+v(searchin)+v(probe))/2}
rsrcinp driveinp ininp 100
rsrcinn driveinn ininn 100
xloadinp ininp 0 cap_cmim w=36.5u l=36.5u
xloadinn ininn 0 cap_cmim w=36.5u l=36.5u

* devices under test, each q loaded by a DAC switch inverter and wire
xout inoutp inoutn tap31 tap1 vcmi track trackb sample settle settleb strobeb qout qbout vddcomp 0 comparator
xin ininp ininn tap17 tap15 vcmi track trackb sample settle settleb strobeb qin qbin vddcomp 0 comparator
xloadqout qout 0 cparasitic c=8f
xloadqbout qbout 0 cparasitic c=8f
xloadqin qin 0 cparasitic c=8f
xloadqbin qbin 0 cparasitic c=8f

.control
save v(strobeb) v(qout) v(qbout) v(qin) v(qbin) v(searchout) v(searchin) i(vcomp)
tran 2n $&tstop

* thresholds after the last step
meas tran thresholdout find v(searchout) at=$&searchend
meas tran thresholdin find v(searchin) at=$&searchend
let offset_mv = thresholdout*1000
let offset_inner_mv = thresholdin*1000
print offset_mv
print offset_inner_mv

* decisions for -1 mV (qb rises) and +1 mV (q rises), from the strobe
let tdown = searchend + period
let tup = searchend + 2*period
meas tran tqbout trig v(strobeb) val=$&vhalf fall=1 td=$&tdown targ v(qbout) val=$&vhalf rise=1 td=$&tdown
meas tran tqout trig v(strobeb) val=$&vhalf fall=1 td=$&tup targ v(qout) val=$&vhalf rise=1 td=$&tup
meas tran tqbin trig v(strobeb) val=$&vhalf fall=1 td=$&tdown targ v(qbin) val=$&vhalf rise=1 td=$&tdown
meas tran tqin trig v(strobeb) val=$&vhalf fall=1 td=$&tup targ v(qin) val=$&vhalf rise=1 td=$&tup
let decision_ns = 1e9*(tqout + tqbout + abs(tqout - tqbout))/2
let decision_inner_ns = 1e9*(tqin + tqbin + abs(tqin - tqbin))/2
print decision_ns
print decision_inner_ns

* energy a comparison during the search, both comparators, scaled to 2 MHz each
meas tran icomp avg i(vcomp) from=$&period to=$&searchend
let power_2mhz_uw = -icomp*2*vhalf*period*2e6*1e6/2
print power_2mhz_uw

* CPU time for the run report
rusage time
.endc
.end
