* reference switch settling of the stage-1 plates

.include ../ip/bootstrap.sp
.include ../ip/dac_switches.sp

vsupply vdd 0 {vdd}

* references and common mode, 50 ohm sources with on-chip decoupling
vrefpsource refpsource 0 {vrefp}
rrefp refpsource vrefp 50
xdrefp vrefp 0 cap_cmim w=80u l=80u
vrefnsource refnsource 0 {vrefn}
rrefn refnsource vrefn 50
xdrefn vrefn 0 cap_cmim w=80u l=80u
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 50
xdcm vcm 0 cap_cmim w=40u l=40u

* input held at 0.2 V differential, so each plate moves by about 0.4 V in pha
vinpsource inpsource 0 {vcm-0.15}
rinp inpsource vinp 50
vinnsource innsource 0 {vcm+0.15}
rinn innsource vinn 50

* phases from 100 ohm drivers with 0.5 ns edges, phs 60 to 300 ns, pha 305 to 545 ns
vphs phssource 0 pulse(0 {vdd} 60n 0.5n 0.5n 239.5n 500n)
vphsb phsbsource 0 pulse({vdd} 0 60n 0.5n 0.5n 239.5n 500n)
vpha phasource 0 pulse(0 {vdd} 305n 0.5n 0.5n 239.5n 500n)
vphab phabsource 0 pulse({vdd} 0 305n 0.5n 0.5n 239.5n 500n)
rphs phssource phs 100
rphsb phsbsource phsb 100
rpha phasource pha 100
rphab phabsource phab 100

* strobe from a 100 ohm driver, low from 15 ns after pha rises until pha falls
vstb stbsource 0 pulse({vdd} 0 320n 0.5n 0.5n 225n 500n)
rstb stbsource stbb 100

* dither bit 1 while phs is open, then 0 during pha to show that the latch holds
vr rsource 0 pwl(0 0 100n 0 100.5n {vdd} 320n {vdd} 320.5n 0)
rr rsource r 100

* every decision 0 from the last conversion, then 1 from 3 ns after the strobe, the slowest
* comparator's decision, so all positive plates go to vrefp and load it together
vd dsource 0 pwl(0 0 323n 0 323.5n {vdd})
vdb dbsource 0 pwl(0 {vdd} 323n {vdd} 323.5n 0)
rd dsource dall 100
rdb dbsource dball 100

* bottom-plate samplers of the two sides
xinp vinp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 phs phsb vdd 0 bootstrap
xinn vinn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 phs phsb vdd 0 bootstrap

xdut bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd dall dall dall dall dall dall dall dall dall dall dall dall dall dall dall dall dball dball dball dball dball dball dball dball dball dball dball dball dball dball dball dball r phs pha phab stbb vrefp vrefn vcm vdd 0 dac_switches

* unit capacitors and the dither capacitors, top plates at the virtual ground
xcp0 bp0 0 cap_cmim w=12.65u l=12.65u
xcp1 bp1 0 cap_cmim w=12.65u l=12.65u
xcp2 bp2 0 cap_cmim w=12.65u l=12.65u
xcp3 bp3 0 cap_cmim w=12.65u l=12.65u
xcp4 bp4 0 cap_cmim w=12.65u l=12.65u
xcp5 bp5 0 cap_cmim w=12.65u l=12.65u
xcp6 bp6 0 cap_cmim w=12.65u l=12.65u
xcp7 bp7 0 cap_cmim w=12.65u l=12.65u
xcp8 bp8 0 cap_cmim w=12.65u l=12.65u
xcp9 bp9 0 cap_cmim w=12.65u l=12.65u
xcp10 bp10 0 cap_cmim w=12.65u l=12.65u
xcp11 bp11 0 cap_cmim w=12.65u l=12.65u
xcp12 bp12 0 cap_cmim w=12.65u l=12.65u
xcp13 bp13 0 cap_cmim w=12.65u l=12.65u
xcp14 bp14 0 cap_cmim w=12.65u l=12.65u
xcp15 bp15 0 cap_cmim w=12.65u l=12.65u
xcpd bpd 0 cap_cmim w=8.94u l=8.94u
xcn0 bn0 0 cap_cmim w=12.65u l=12.65u
xcn1 bn1 0 cap_cmim w=12.65u l=12.65u
xcn2 bn2 0 cap_cmim w=12.65u l=12.65u
xcn3 bn3 0 cap_cmim w=12.65u l=12.65u
xcn4 bn4 0 cap_cmim w=12.65u l=12.65u
xcn5 bn5 0 cap_cmim w=12.65u l=12.65u
xcn6 bn6 0 cap_cmim w=12.65u l=12.65u
xcn7 bn7 0 cap_cmim w=12.65u l=12.65u
xcn8 bn8 0 cap_cmim w=12.65u l=12.65u
xcn9 bn9 0 cap_cmim w=12.65u l=12.65u
xcn10 bn10 0 cap_cmim w=12.65u l=12.65u
xcn11 bn11 0 cap_cmim w=12.65u l=12.65u
xcn12 bn12 0 cap_cmim w=12.65u l=12.65u
xcn13 bn13 0 cap_cmim w=12.65u l=12.65u
xcn14 bn14 0 cap_cmim w=12.65u l=12.65u
xcn15 bn15 0 cap_cmim w=12.65u l=12.65u
xcnd bnd 0 cap_cmim w=8.94u l=8.94u

.control
save v(vdd) v(pha) v(phs) v(stbb) v(xdut.connect) v(bp0) v(bn0) v(bp15) v(bpd) v(bnd) v(vrefp) v(vrefn) v(vcm)
tran 0.1n 560n 0 2n

* edges of the phases
meas tran pha_rise when v(pha)=0.6 rise=1
meas tran pha_fall when v(pha)=0.6 fall=1
meas tran phs_fall when v(phs)=0.6 fall=1
meas tran strobe_fall when v(stbb)=0.6 fall=1
meas tran connect_rise when v(xdut.connect)=0.6 rise=1 from=pha_rise
meas tran connect_fall when v(xdut.connect)=0.6 fall=1 from=connect_rise
let connect_delay = (connect_rise - strobe_fall) * 1e9
let open_delay = (connect_fall - pha_fall) * 1e9

* final values just before pha ends
let tend = pha_fall - 1n
meas tran bp0_final find v(bp0) at=tend
meas tran bn0_final find v(bn0) at=tend
meas tran bp15_final find v(bp15) at=tend
meas tran vrefp_final find v(vrefp) at=tend
meas tran vrefn_final find v(vrefn) at=tend
meas tran bpd_final find v(bpd) at=tend
meas tran bnd_final find v(bnd) at=tend

* last time each plate is 0.1 mV away from its final value
let error_bp0 = abs(v(bp0) - bp0_final)
let error_bn0 = abs(v(bn0) - bn0_final)
let error_bp15 = abs(v(bp15) - bp15_final)
let error_bpd = abs(v(bpd) - bpd_final)
meas tran settled_bp0 when error_bp0=1e-4 fall=last from=connect_rise to=tend
meas tran settled_bn0 when error_bn0=1e-4 fall=last from=connect_rise to=tend
meas tran settled_bp15 when error_bp15=1e-4 fall=last from=connect_rise to=tend
* The dither plate goes to its reference as pha rises, but follows the reference's dip when
* the units connect, so it too is timed from the connection.
meas tran settled_bpd when error_bpd=1e-4 fall=last from=connect_rise to=tend
let settle_bp0 = (settled_bp0 - connect_rise) * 1e9
let settle_bn0 = (settled_bn0 - connect_rise) * 1e9
let settle_bp15 = (settled_bp15 - connect_rise) * 1e9
let settle_bpd = (settled_bpd - connect_rise) * 1e9
let settle = settle_bp0
if settle_bn0 > settle
  let settle = settle_bn0
end
if settle_bp15 > settle
  let settle = settle_bp15
end
if settle_bpd > settle
  let settle = settle_bpd
end

* plate step and 10-90% time of the first unit
meas tran bp0_start find v(bp0) at=pha_rise
meas tran bn0_start find v(bn0) at=pha_rise
let step = bp0_final - bp0_start
let level10 = bp0_start + 0.1 * step
let level90 = bp0_start + 0.9 * step
meas tran bp0_t10 when v(bp0)=level10 rise=1 from=pha_rise
meas tran bp0_t90 when v(bp0)=level90 rise=1 from=pha_rise
let rise = (bp0_t90 - bp0_t10) * 1e9

* plates floating until the gates close, and never toward the previous code
* The float is read 1 ns before the gates close, ahead of the PMOS gate's feedthrough.
let tfloat = connect_rise - 1n
meas tran bp0_float find v(bp0) at=tfloat
meas tran bn0_float find v(bn0) at=tfloat
meas tran bp0_low min v(bp0) from=pha_rise to=tend
meas tran bn0_high max v(bn0) from=pha_rise to=tend
let float_drift = max(abs(bp0_float - bp0_start), abs(bn0_float - bn0_start)) * 1e3
let wrong_way = max(max(bp0_start - bp0_low, bn0_high - bn0_start), 0) * 1e3

* plates against the reference they are switched to
let ref_error = abs(bp0_final - vrefp_final) * 1e3
let dither_error = abs(bpd_final - vrefp_final) * 1e3
let dither_n_error = abs(bnd_final - vrefn_final) * 1e3

* dither plates at vcm at the end of phs
let tphs = phs_fall - 1n
meas tran bpd_phs find v(bpd) at=tphs
meas tran vcm_phs find v(vcm) at=tphs
let vcm_error = abs(bpd_phs - vcm_phs) * 1e3

echo "connect_delay_ns = $&connect_delay"
echo "open_delay_ns = $&open_delay"
echo "settle_ns = $&settle"
echo "settle_bp0_ns = $&settle_bp0"
echo "settle_bn0_ns = $&settle_bn0"
echo "settle_bpd_ns = $&settle_bpd"
echo "rise_ns = $&rise"
echo "ref_error_mv = $&ref_error"
echo "dither_error_mv = $&dither_error"
echo "dither_n_error_mv = $&dither_n_error"
echo "vcm_error_mv = $&vcm_error"
echo "float_drift_mv = $&float_drift"
echo "wrong_way_mv = $&wrong_way"

* CPU time for the run report
rusage time
.endc

.end
