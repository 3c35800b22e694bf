* clock phases, gaps, early phases and strobes

.include ../ip/clockgen.sp

* ramp the supply, so the loop of gates starts from a plain operating point
* The supply node is driven directly, because a series resistor stops the cold corners with a too small timestep during the ramp.
vsupply vdd 0 pwl(0 0 20n {vdd})

* 2 MHz clock from a 50 ohm source with 1 ns edges
vclock clock 0 pulse(0 {vdd} 30n 1n 1n 249n 500n)
rclock clock clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd 0 clockgen

* switch gates, two bootstraps, comparator input switches and wire on each phase
* The comparators' settle switches are two 10 um fingers of each kind, about 39 fF a phase for each
* comparator, so p2 and p2b carry 1.2 pF more for 31 comparators and p1 and p1b 0.6 pF for 16.
xcl1 p1 0 cap_cmim w=28.9u l=28.9u
xcl2 p1b 0 cap_cmim w=28.9u l=28.9u
xcl3 p2 0 cap_cmim w=35.1u l=35.1u
xcl4 p2b 0 cap_cmim w=35.1u l=35.1u

* summing-node switches and wire on each early phase, comparator top plates on p1e and p2e
xcl5 p1e 0 cap_cmim w=12.9u l=12.9u
xcl6 p1eb 0 cap_cmim w=11.5u l=11.5u
xcl7 p2e 0 cap_cmim w=12.9u l=12.9u
xcl8 p2eb 0 cap_cmim w=11.5u l=11.5u

* comparator tails and reset gates with wire, 31 and 16 comparators
xcl9 stb1b 0 cap_cmim w=14.1u l=14.1u
xcl10 stb2b 0 cap_cmim w=11.5u l=11.5u

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(stb1b) v(stb2b) i(vsupply)
tran 50p 580n 0 2n

* measure in the first whole cycle, clk falls at 280 ns and rises again at 530 ns
* The stage-2 strobe is taken after the second p1 edge, because its delay line is still charging at the first.
meas tran vsupply_final find v(vdd) at=100n
let vlow = 0.1 * vsupply_final
let vmid = 0.5 * vsupply_final
let vhigh = 0.9 * vsupply_final

* gaps between the 10% points, both directions and both polarities
meas tran p1fall10 when v(p1)=vlow fall=1 from=200n
meas tran p2rise10 when v(p2)=vlow rise=1 from=200n
meas tran p2fall10 when v(p2)=vlow fall=1 from=400n
meas tran p1rise10 when v(p1)=vlow rise=1 from=400n
meas tran p1brise90 when v(p1b)=vhigh rise=1 from=200n
meas tran p2bfall90 when v(p2b)=vhigh fall=1 from=200n
meas tran p2brise90 when v(p2b)=vhigh rise=1 from=400n
meas tran p1bfall90 when v(p1b)=vhigh fall=1 from=400n
let gap12 = (p2rise10 - p1fall10) * 1e9
let gap21 = (p1rise10 - p2fall10) * 1e9
let gapb12 = (p2bfall90 - p1brise90) * 1e9
let gapb21 = (p1bfall90 - p2brise90) * 1e9
let gap = gap12
if gap21 < gap
  let gap = gap21
end
if gapb12 < gap
  let gap = gapb12
end
if gapb21 < gap
  let gap = gapb21
end

* early phases against the late ones, at the 50% points
meas tran p1fall50 when v(p1)=vmid fall=1 from=200n
meas tran p1efall50 when v(p1e)=vmid fall=1 from=200n
meas tran p2fall50 when v(p2)=vmid fall=1 from=400n
meas tran p2efall50 when v(p2e)=vmid fall=1 from=400n
meas tran p1rise50 when v(p1)=vmid rise=1 from=400n
meas tran p1erise50 when v(p1e)=vmid rise=1 from=400n
let early1 = (p1fall50 - p1efall50) * 1e9
let early2 = (p2fall50 - p2efall50) * 1e9
let p1e_lead = (p1rise50 - p1erise50) * 1e9

* strobes against the phase that they follow, and their end before the next phase
* The end is taken from 90% of the strobe to 10% of the next phase, so it is in time only when the latch is fully in reset.
meas tran p2rise50 when v(p2)=vmid rise=1 from=200n
meas tran s1fall50 when v(stb1b)=vmid fall=1 from=200n
meas tran s2fall50 when v(stb2b)=vmid fall=1 from=400n
meas tran s1rise90 when v(stb1b)=vhigh rise=1 from=400n
meas tran s2rise90 when v(stb2b)=vhigh rise=1 from=200n
let stb1_delay = (s1fall50 - p2rise50) * 1e9
let stb2_delay = (s2fall50 - p1rise50) * 1e9
let stb1_end = (p1rise10 - s1rise90) * 1e9
let stb2_end = (p2rise10 - s2rise90) * 1e9
let strobe_delay_min = stb1_delay
let strobe_delay_max = stb2_delay
if stb2_delay < stb1_delay
  let strobe_delay_min = stb2_delay
  let strobe_delay_max = stb1_delay
end

* strobes against the sampling instant
let skew1 = (s1fall50 - p1efall50) * 1e9
let skew2 = (s2fall50 - p2efall50) * 1e9

* 10-90% edges of the loaded outputs
meas tran p1r1 when v(p1)=vlow rise=1 from=400n
meas tran p1r9 when v(p1)=vhigh rise=1 from=400n
meas tran p1f9 when v(p1)=vhigh fall=1 from=200n
meas tran p2r1 when v(p2)=vlow rise=1 from=200n
meas tran p2r9 when v(p2)=vhigh rise=1 from=200n
meas tran p1br9 when v(p1b)=vhigh rise=1 from=200n
meas tran p1br1 when v(p1b)=vlow rise=1 from=200n
meas tran s1f9 when v(stb1b)=vhigh fall=1 from=200n
meas tran s1f1 when v(stb1b)=vlow fall=1 from=200n
meas tran s1r1 when v(stb1b)=vlow rise=1 from=400n
meas tran s2f9 when v(stb2b)=vhigh fall=1 from=400n
meas tran s2f1 when v(stb2b)=vlow fall=1 from=400n
meas tran s2r1 when v(stb2b)=vlow rise=1 from=200n
let p1_rise = (p1r9 - p1r1) * 1e9
let p1_fall = (p1fall10 - p1f9) * 1e9
let p2_rise = (p2r9 - p2r1) * 1e9
let p1b_rise = (p1br9 - p1br1) * 1e9
let stb1_fall = (s1f1 - s1f9) * 1e9
let stb1_rise = (s1rise90 - s1r1) * 1e9
let stb2_fall = (s2f1 - s2f9) * 1e9
let stb2_rise = (s2rise90 - s2r1) * 1e9
let edge = p1_rise
if p1_fall > edge
  let edge = p1_fall
end
if p2_rise > edge
  let edge = p2_rise
end
if p1b_rise > edge
  let edge = p1b_rise
end
if stb1_rise > edge
  let edge = stb1_rise
end
if stb1_fall > edge
  let edge = stb1_fall
end
if stb2_fall > edge
  let edge = stb2_fall
end
if stb2_rise > edge
  let edge = stb2_rise
end

* supply power over one whole cycle, loads included
meas tran isupply avg i(vsupply) from=40n to=540n
let power = -isupply * vsupply_final * 1e6

echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "gap_ns = $&gap"
echo "early1_ns = $&early1"
echo "early2_ns = $&early2"
echo "p1e_lead_ns = $&p1e_lead"
echo "stb1_delay_ns = $&stb1_delay"
echo "stb2_delay_ns = $&stb2_delay"
echo "strobe_delay_min_ns = $&strobe_delay_min"
echo "strobe_delay_max_ns = $&strobe_delay_max"
echo "stb1_end_ns = $&stb1_end"
echo "stb2_end_ns = $&stb2_end"
echo "skew1_ns = $&skew1"
echo "skew2_ns = $&skew2"
echo "p1_rise_ns = $&p1_rise"
echo "p1_fall_ns = $&p1_fall"
echo "p2_rise_ns = $&p2_rise"
echo "p1b_rise_ns = $&p1b_rise"
echo "stb1_fall_ns = $&stb1_fall"
echo "stb1_rise_ns = $&stb1_rise"
echo "stb2_fall_ns = $&stb2_fall"
echo "stb2_rise_ns = $&stb2_rise"
echo "edge_ns = $&edge"
echo "power_uw = $&power"

* CPU time for the run report
rusage time
.endc

.end
