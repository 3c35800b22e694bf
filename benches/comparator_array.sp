* Comparator array on the shared ladder

.include ../ip/comparator.sp
.include ../ip/ladder.sp
.include ../ip/clockgen.sp
.include ../ip/bias.sp

* search timing, one comparison a conversion
* The first decision only clears the latches. The input then moves against each decision
* of the target comparator, halfway through phase 2, by a step that halves every conversion.
.param period=500n
.param firstclock=200n
.param steps=8
.param firststep=8m
.param window=2.5n
.param windowstart={firstclock+period+400n}
.param searchend={windowstart+(steps-1)*period+window+5n}
.param gain={firststep*ln(2)/(period*(1-2**(-window/period)))}
.param vth_target={target > 0.5 ? 0.03125 : 0.46875}
.csparam vhalf={vdd/2}
.csparam searchend={searchend}
.csparam lastphase={searchend-200n}
.csparam tstop={searchend}

* supply ramp, so the latches and the clock start from the ramp
vsupply vdd 0 pwl(0 0 20n {vdd})

* references through their source impedance
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 2
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* clock phases and top-plate bias
vclock clocksrc 0 pulse(0 {vdd} {firstclock-0.5n} 1n 1n {period/2-1n} {period})
rclock clocksrc clk 50

* time-step guide, connected to nothing else
* Its corners hold the time step to 1 ns from 8 to 30 ns after every clock edge, where the
* strobes fall at every corner. After a quiet stretch the step had grown to about 1 ns, and the
* first step into a strobe then failed with a too small time step.
vguide guide 0 pwl(0 0 8n 0.0 9n 0.1 10n 0.0 11n 0.1 12n 0.0 13n 0.1 14n 0.0 15n 0.1 16n 0.0 17n 0.1 18n 0.0 19n 0.1 20n 0.0 21n 0.1 22n 0.0 23n 0.1 24n 0.0 25n 0.1 26n 0.0 27n 0.1 28n 0.0 29n 0.1 30n 0.0 {period/2} 0 r=0 td={firstclock-0.5n})

xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd 0 clockgen
xbias vdd vdd vcmi vdd 0 bias
xstb2load stb2b 0 cparasitic c=200f
xp2eload p2e 0 cparasitic c=100f

* converter input through 50 ohm a side
bsearch search 0 i={gain*v(gate)*(2*(target > 0.5 ? v(d8) : v(d15))/vdd-1)*exp(-ln(2)*(time-windowstart)/period)*u(searchend-time)}
csearch search 0 1
rsearch search 0 1e12
vwindow gate 0 pulse(0 1 {windowstart} 100p 100p {window-100p} {period})
binp inpsrc 0 v={vcm+(vth_target+v(search))/2}
binn innsrc 0 v={vcm-(vth_target+v(search))/2}
rinp inpsrc vinp 50
rinn innsrc vinn 50

* stage-2 output held by its OTA, 100 ohm and 2 pF a side
* It alternates between +200 mV and -200 mV every conversion, so half the flash flips at every strobe.
vres2p res2psrc 0 pulse({vcm+0.1} {vcm-0.1} {firstclock+period-50n} 2n 2n {period-2n} {2*period})
vres2n res2nsrc 0 pulse({vcm-0.1} {vcm+0.1} {firstclock+period-50n} 2n 2n {period-2n} {2*period})
rres2p res2psrc res2p 100
rres2n res2nsrc res2n 100
xres2p res2p 0 cap_cmim w=36.5u l=36.5u
xres2n res2n 0 cap_cmim w=36.5u l=36.5u

* stage-1 comparators, thresholds (2k - 15) x 31.25 mV
xcmp0 vinp vinn t1 t31 vcmi p1 p1b p1e p2 p2b stb1b d0 db0 vdd 0 comparator
xcmp1 vinp vinn t3 t29 vcmi p1 p1b p1e p2 p2b stb1b d1 db1 vdd 0 comparator
xcmp2 vinp vinn t5 t27 vcmi p1 p1b p1e p2 p2b stb1b d2 db2 vdd 0 comparator
xcmp3 vinp vinn t7 t25 vcmi p1 p1b p1e p2 p2b stb1b d3 db3 vdd 0 comparator
xcmp4 vinp vinn t9 t23 vcmi p1 p1b p1e p2 p2b stb1b d4 db4 vdd 0 comparator
xcmp5 vinp vinn t11 t21 vcmi p1 p1b p1e p2 p2b stb1b d5 db5 vdd 0 comparator
xcmp6 vinp vinn t13 t19 vcmi p1 p1b p1e p2 p2b stb1b d6 db6 vdd 0 comparator
xcmp7 vinp vinn t15 t17 vcmi p1 p1b p1e p2 p2b stb1b d7 db7 vdd 0 comparator
xcmp8 vinp vinn t17 t15 vcmi p1 p1b p1e p2 p2b stb1b d8 db8 vdd 0 comparator
xcmp9 vinp vinn t19 t13 vcmi p1 p1b p1e p2 p2b stb1b d9 db9 vdd 0 comparator
xcmp10 vinp vinn t21 t11 vcmi p1 p1b p1e p2 p2b stb1b d10 db10 vdd 0 comparator
xcmp11 vinp vinn t23 t9 vcmi p1 p1b p1e p2 p2b stb1b d11 db11 vdd 0 comparator
xcmp12 vinp vinn t25 t7 vcmi p1 p1b p1e p2 p2b stb1b d12 db12 vdd 0 comparator
xcmp13 vinp vinn t27 t5 vcmi p1 p1b p1e p2 p2b stb1b d13 db13 vdd 0 comparator
xcmp14 vinp vinn t29 t3 vcmi p1 p1b p1e p2 p2b stb1b d14 db14 vdd 0 comparator
xcmp15 vinp vinn t31 t1 vcmi p1 p1b p1e p2 p2b stb1b d15 db15 vdd 0 comparator

* flash comparators, thresholds j x 62.5 mV
xfl0 res2p res2n t2 t30 vcmi p1 p1b p1e p2 p2b stb1b f0 fb0 vdd 0 comparator
xfl1 res2p res2n t4 t28 vcmi p1 p1b p1e p2 p2b stb1b f1 fb1 vdd 0 comparator
xfl2 res2p res2n t6 t26 vcmi p1 p1b p1e p2 p2b stb1b f2 fb2 vdd 0 comparator
xfl3 res2p res2n t8 t24 vcmi p1 p1b p1e p2 p2b stb1b f3 fb3 vdd 0 comparator
xfl4 res2p res2n t10 t22 vcmi p1 p1b p1e p2 p2b stb1b f4 fb4 vdd 0 comparator
xfl5 res2p res2n t12 t20 vcmi p1 p1b p1e p2 p2b stb1b f5 fb5 vdd 0 comparator
xfl6 res2p res2n t14 t18 vcmi p1 p1b p1e p2 p2b stb1b f6 fb6 vdd 0 comparator
xfl7 res2p res2n t16 t16 vcmi p1 p1b p1e p2 p2b stb1b f7 fb7 vdd 0 comparator
xfl8 res2p res2n t18 t14 vcmi p1 p1b p1e p2 p2b stb1b f8 fb8 vdd 0 comparator
xfl9 res2p res2n t20 t12 vcmi p1 p1b p1e p2 p2b stb1b f9 fb9 vdd 0 comparator
xfl10 res2p res2n t22 t10 vcmi p1 p1b p1e p2 p2b stb1b f10 fb10 vdd 0 comparator
xfl11 res2p res2n t24 t8 vcmi p1 p1b p1e p2 p2b stb1b f11 fb11 vdd 0 comparator
xfl12 res2p res2n t26 t6 vcmi p1 p1b p1e p2 p2b stb1b f12 fb12 vdd 0 comparator
xfl13 res2p res2n t28 t4 vcmi p1 p1b p1e p2 p2b stb1b f13 fb13 vdd 0 comparator
xfl14 res2p res2n t30 t2 vcmi p1 p1b p1e p2 p2b stb1b f14 fb14 vdd 0 comparator

* DAC switch inverters and wire on every output
xdl0 d0 0 cparasitic c=8f
xdbl0 db0 0 cparasitic c=8f
xdl1 d1 0 cparasitic c=8f
xdbl1 db1 0 cparasitic c=8f
xdl2 d2 0 cparasitic c=8f
xdbl2 db2 0 cparasitic c=8f
xdl3 d3 0 cparasitic c=8f
xdbl3 db3 0 cparasitic c=8f
xdl4 d4 0 cparasitic c=8f
xdbl4 db4 0 cparasitic c=8f
xdl5 d5 0 cparasitic c=8f
xdbl5 db5 0 cparasitic c=8f
xdl6 d6 0 cparasitic c=8f
xdbl6 db6 0 cparasitic c=8f
xdl7 d7 0 cparasitic c=8f
xdbl7 db7 0 cparasitic c=8f
xdl8 d8 0 cparasitic c=8f
xdbl8 db8 0 cparasitic c=8f
xdl9 d9 0 cparasitic c=8f
xdbl9 db9 0 cparasitic c=8f
xdl10 d10 0 cparasitic c=8f
xdbl10 db10 0 cparasitic c=8f
xdl11 d11 0 cparasitic c=8f
xdbl11 db11 0 cparasitic c=8f
xdl12 d12 0 cparasitic c=8f
xdbl12 db12 0 cparasitic c=8f
xdl13 d13 0 cparasitic c=8f
xdbl13 db13 0 cparasitic c=8f
xdl14 d14 0 cparasitic c=8f
xdbl14 db14 0 cparasitic c=8f
xdl15 d15 0 cparasitic c=8f
xdbl15 db15 0 cparasitic c=8f
xfl0l f0 0 cparasitic c=8f
xfbl0l fb0 0 cparasitic c=8f
xfl1l f1 0 cparasitic c=8f
xfbl1l fb1 0 cparasitic c=8f
xfl2l f2 0 cparasitic c=8f
xfbl2l fb2 0 cparasitic c=8f
xfl3l f3 0 cparasitic c=8f
xfbl3l fb3 0 cparasitic c=8f
xfl4l f4 0 cparasitic c=8f
xfbl4l fb4 0 cparasitic c=8f
xfl5l f5 0 cparasitic c=8f
xfbl5l fb5 0 cparasitic c=8f
xfl6l f6 0 cparasitic c=8f
xfbl6l fb6 0 cparasitic c=8f
xfl7l f7 0 cparasitic c=8f
xfbl7l fb7 0 cparasitic c=8f
xfl8l f8 0 cparasitic c=8f
xfbl8l fb8 0 cparasitic c=8f
xfl9l f9 0 cparasitic c=8f
xfbl9l fb9 0 cparasitic c=8f
xfl10l f10 0 cparasitic c=8f
xfbl10l fb10 0 cparasitic c=8f
xfl11l f11 0 cparasitic c=8f
xfbl11l fb11 0 cparasitic c=8f
xfl12l f12 0 cparasitic c=8f
xfbl12l fb12 0 cparasitic c=8f
xfl13l f13 0 cparasitic c=8f
xfbl13l fb13 0 cparasitic c=8f
xfl14l f14 0 cparasitic c=8f
xfbl14l fb14 0 cparasitic c=8f

.control
save v(stb1b) v(p2) v(search) v(d8) v(d15) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) i(vsupply)
tran 2n $&tstop

* threshold after the last step
meas tran shift find v(search) at=$&searchend
let threshold_shift_mv = shift*1000
let threshold_error_mv = abs(threshold_shift_mv)
print threshold_shift_mv
print threshold_error_mv

* taps at the last strobe against their values 10 ns before the plates moved
meas tran tphase when v(p2)=$&vhalf rise=1 td=$&lastphase
let tquiet = tphase - 10e-9
meas tran tstrobe when v(stb1b)=$&vhalf fall=1 td=$&lastphase
let tap_error_mv = 0
meas tran quiet1 find v(t1) at=$&tquiet
meas tran strobe1 find v(t1) at=$&tstrobe
if 1000*abs(strobe1-quiet1) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe1-quiet1)
end
meas tran quiet2 find v(t2) at=$&tquiet
meas tran strobe2 find v(t2) at=$&tstrobe
if 1000*abs(strobe2-quiet2) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe2-quiet2)
end
meas tran quiet3 find v(t3) at=$&tquiet
meas tran strobe3 find v(t3) at=$&tstrobe
if 1000*abs(strobe3-quiet3) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe3-quiet3)
end
meas tran quiet4 find v(t4) at=$&tquiet
meas tran strobe4 find v(t4) at=$&tstrobe
if 1000*abs(strobe4-quiet4) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe4-quiet4)
end
meas tran quiet5 find v(t5) at=$&tquiet
meas tran strobe5 find v(t5) at=$&tstrobe
if 1000*abs(strobe5-quiet5) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe5-quiet5)
end
meas tran quiet6 find v(t6) at=$&tquiet
meas tran strobe6 find v(t6) at=$&tstrobe
if 1000*abs(strobe6-quiet6) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe6-quiet6)
end
meas tran quiet7 find v(t7) at=$&tquiet
meas tran strobe7 find v(t7) at=$&tstrobe
if 1000*abs(strobe7-quiet7) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe7-quiet7)
end
meas tran quiet8 find v(t8) at=$&tquiet
meas tran strobe8 find v(t8) at=$&tstrobe
if 1000*abs(strobe8-quiet8) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe8-quiet8)
end
meas tran quiet9 find v(t9) at=$&tquiet
meas tran strobe9 find v(t9) at=$&tstrobe
if 1000*abs(strobe9-quiet9) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe9-quiet9)
end
meas tran quiet10 find v(t10) at=$&tquiet
meas tran strobe10 find v(t10) at=$&tstrobe
if 1000*abs(strobe10-quiet10) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe10-quiet10)
end
meas tran quiet11 find v(t11) at=$&tquiet
meas tran strobe11 find v(t11) at=$&tstrobe
if 1000*abs(strobe11-quiet11) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe11-quiet11)
end
meas tran quiet12 find v(t12) at=$&tquiet
meas tran strobe12 find v(t12) at=$&tstrobe
if 1000*abs(strobe12-quiet12) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe12-quiet12)
end
meas tran quiet13 find v(t13) at=$&tquiet
meas tran strobe13 find v(t13) at=$&tstrobe
if 1000*abs(strobe13-quiet13) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe13-quiet13)
end
meas tran quiet14 find v(t14) at=$&tquiet
meas tran strobe14 find v(t14) at=$&tstrobe
if 1000*abs(strobe14-quiet14) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe14-quiet14)
end
meas tran quiet15 find v(t15) at=$&tquiet
meas tran strobe15 find v(t15) at=$&tstrobe
if 1000*abs(strobe15-quiet15) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe15-quiet15)
end
meas tran quiet16 find v(t16) at=$&tquiet
meas tran strobe16 find v(t16) at=$&tstrobe
if 1000*abs(strobe16-quiet16) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe16-quiet16)
end
meas tran quiet17 find v(t17) at=$&tquiet
meas tran strobe17 find v(t17) at=$&tstrobe
if 1000*abs(strobe17-quiet17) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe17-quiet17)
end
meas tran quiet18 find v(t18) at=$&tquiet
meas tran strobe18 find v(t18) at=$&tstrobe
if 1000*abs(strobe18-quiet18) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe18-quiet18)
end
meas tran quiet19 find v(t19) at=$&tquiet
meas tran strobe19 find v(t19) at=$&tstrobe
if 1000*abs(strobe19-quiet19) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe19-quiet19)
end
meas tran quiet20 find v(t20) at=$&tquiet
meas tran strobe20 find v(t20) at=$&tstrobe
if 1000*abs(strobe20-quiet20) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe20-quiet20)
end
meas tran quiet21 find v(t21) at=$&tquiet
meas tran strobe21 find v(t21) at=$&tstrobe
if 1000*abs(strobe21-quiet21) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe21-quiet21)
end
meas tran quiet22 find v(t22) at=$&tquiet
meas tran strobe22 find v(t22) at=$&tstrobe
if 1000*abs(strobe22-quiet22) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe22-quiet22)
end
meas tran quiet23 find v(t23) at=$&tquiet
meas tran strobe23 find v(t23) at=$&tstrobe
if 1000*abs(strobe23-quiet23) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe23-quiet23)
end
meas tran quiet24 find v(t24) at=$&tquiet
meas tran strobe24 find v(t24) at=$&tstrobe
if 1000*abs(strobe24-quiet24) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe24-quiet24)
end
meas tran quiet25 find v(t25) at=$&tquiet
meas tran strobe25 find v(t25) at=$&tstrobe
if 1000*abs(strobe25-quiet25) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe25-quiet25)
end
meas tran quiet26 find v(t26) at=$&tquiet
meas tran strobe26 find v(t26) at=$&tstrobe
if 1000*abs(strobe26-quiet26) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe26-quiet26)
end
meas tran quiet27 find v(t27) at=$&tquiet
meas tran strobe27 find v(t27) at=$&tstrobe
if 1000*abs(strobe27-quiet27) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe27-quiet27)
end
meas tran quiet28 find v(t28) at=$&tquiet
meas tran strobe28 find v(t28) at=$&tstrobe
if 1000*abs(strobe28-quiet28) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe28-quiet28)
end
meas tran quiet29 find v(t29) at=$&tquiet
meas tran strobe29 find v(t29) at=$&tstrobe
if 1000*abs(strobe29-quiet29) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe29-quiet29)
end
meas tran quiet30 find v(t30) at=$&tquiet
meas tran strobe30 find v(t30) at=$&tstrobe
if 1000*abs(strobe30-quiet30) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe30-quiet30)
end
meas tran quiet31 find v(t31) at=$&tquiet
meas tran strobe31 find v(t31) at=$&tstrobe
if 1000*abs(strobe31-quiet31) > tap_error_mv
  let tap_error_mv = 1000*abs(strobe31-quiet31)
end
print tap_error_mv

* CPU time for the run report
rusage time
.endc
.end
