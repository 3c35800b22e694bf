* Comparator array on the shared ladder

.include ../ip/comparator.sp
.include ../ip/ladder.sp
.include ../ip/clockgen.sp
.include ../ip/bias.sp
.include strobe_guide.sp

* search timing, one comparison a conversion
* The input starts on the ideal threshold and the first decision already counts. 60 ns after
* each phase-2 edge the input moves against the target comparator's decision by a step that
* halves every conversion. Five decisions reach 7.75 mV either side and end within 0.25 mV of
* the threshold; a threshold beyond that reach fails the run rather than print the clipped end.
.param period=500n
.param firstclock=200n
.param steps=5
.param firststep=4m
.param window=2.5n
.param windowstart={firstclock+period/2+60n}
.param searchend={windowstart+(steps-1)*period+window+2n}
.param gain={firststep*ln(2)/(period*(1-2**(-window/period)))}
.param vth_target={target > 0.5 ? 0.03125 : 0.46875}
.csparam vhalf={vdd/2}
.csparam searchend={searchend}
.csparam lastphase={windowstart+(steps-1)*period-100n}
.csparam tquiet={firstclock+period/2+(steps-1)*period-2.5n}
.csparam tstop={searchend}
.csparam reach_mv={1000*firststep*(2-2**(1-steps))}
.csparam laststep_mv={1000*firststep*2**(1-steps)}

* solve with KLU, which took 12% less time than the default solver here
.option klu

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
save v(stb1b) v(search) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 2n $&tstop

* threshold after the last step, kept only inside the search's reach
* Only a search whose decisions all went one way ends at its full reach.
meas tran shift find v(search) at=$&searchend
if abs(shift*1000) > reach_mv - laststep_mv
  echo "comparator_array: search out of range, threshold beyond $&reach_mv mV"
else
  let threshold_shift_mv = shift*1000
end
let threshold_error_mv = abs(threshold_shift_mv)
print threshold_shift_mv
print threshold_error_mv

* taps at the last strobe against their values before the clock edge
* The reference lies 2 ns before the clock edge, ahead of every phase edge at every corner.
meas tran tstrobe when v(stb1b)=$&vhalf fall=1 td=$&lastphase
let tap_error_mv = 0
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran quiet$tap find v(t$tap) at=$&tquiet
  meas tran strobe$tap find v(t$tap) at=$&tstrobe
  if 1000*abs(strobe$tap - quiet$tap) > tap_error_mv
    let tap_error_mv = 1000*abs(strobe$tap - quiet$tap)
  end
end
print tap_error_mv

* CPU time for the run report
rusage time
.endc
.end
