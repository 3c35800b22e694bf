* Switched-capacitor StrongARM comparator with set-reset latch

.subckt comparator inp inn refp refn bias track trackb sample settle settleb strobeb q qb vdd vss

* input capacitors
* 150 fF a side, so the latch's gate capacitance attenuates its offset by at most 1.4
xcinp gatep botp cap_cmim w=10u l=10u
xcinn gaten botn cap_cmim w=10u l=10u

* bottom plates to the signal while tracking
* Each PMOS sits in its own n-well on the driven side. Near 0.6 V from 1.08 V neither device of a
* switch with its well on vdd conducts well, and at slow_cold the plates missed the input by 16 mV.
* Their junctions ride on the bottom plates onto the taps, so they are no wider than the skew
* needs. At 8 um and 16 um the stage-1 taps stood 1.03 mV off at the strobe at fast_cold.
xtrpn botp track inp vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ with the PMOS about 1.8 kohm at 0.6 V and slow_cold, about 0.3 ns of the plate's lag
xtrpp botp trackb inp inp sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.88p ps=13.36u pd=6.96u $ carries the upper half of the range, drain shared between its fingers
xtrnn botn track inn vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xtrpn
xtrnp botn trackb inn inn sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.88p ps=13.36u pd=6.96u $ matches xtrpp

* bottom plates to the taps once sampled
* A 4 um NMOS beside the 10 um PMOS pulled every tap down by 10 mV as the switches closed,
* and 4.7 mV of it was left at the strobe. Near 0.6 V at 1.08 V only the PMOS conducts, because
* the NMOS sits 0.6 V above its substrate and its threshold rises past its 0.48 V of gate drive.
xsepn botp settle refp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ two 10 um fingers with a shared drain, so the kick meets half the resistance
xsepp botp settleb refp refp sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ as wide as the NMOS, so their gate charge cancels on the tap
xsenn botn settle refn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ matches xsepn
xsenp botn settleb refn refn sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ matches xsepp

* top plates to the bias while tracking
* The top switch is xsrp's device and length on the same early phase, so the comparators sample
* with the MDAC over the corners. Scaled by 150 fF against xsrp's 3.96 pF it would be 0.30 um,
* but so narrow a finger conducts about a quarter less per width than xsrp's 4 um fingers. The
* input pair conducts through the keeper while the plates track, so its gate loads them.
xtopp gatep sample bias vss sg13_lv_nmos w=0.52u l=0.13u as=0.177p ad=0.177p ps=1.72u pd=1.72u $ 0.4 um for xsrp's resistance ratio, 0.12 um more for the track switches and the input pair's gate
xtopn gaten sample bias vss sg13_lv_nmos w=0.52u l=0.13u as=0.177p ad=0.177p ps=1.72u pd=1.72u $ matches xtopp

* tail
* The floating top plates take the tail's kick through the input devices. A fast tail put
* 4 to 30 mV of offset on the outer taps, from the unequal switch resistances at the two taps.
* The keeper holds the tail near its working level between strobes, so the integration starts
* at once and the weak tail still decides within 2.5 ns. It draws about 1.6 uA at typical.
xtail tail strobeb vdd vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, so the tail current and the gate kick stay small at fast_cold

* input pair at the bias
* The lower top plate wins, so q rises when inp - inn exceeds refp - refn.
xinp sidep gatep tail vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ 5 um2 and about 56 fF of gate, wide and short for gm/ID, which divides the latch's offset
xinn siden gaten tail vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ matches xinp

* regenerative pairs
xlatchpp outp outn sidep vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.9 um2, its offset is divided by the integration gain
xlatchpn outn outp siden vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xlatchpp
xlatchnp outp outn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns on last, so its offset matters least
xlatchnn outn outp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xlatchnp

* reset to vss
xresetp outp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the outputs within 1 ns
xresetn outn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xresetp
xresetsp sidep strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the integration nodes, no memory between strobes
xresetsn siden strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xresetsp

* Set through an inverter a side. The latch outputs then drive a load that is the same
* whatever q holds, so the comparator carries no memory of its last decision.
xinvsetpp setpb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak against the NMOS, so it fires early on the rising output
xinvsetpn setpb outp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the set gate down within 0.2 ns
xinvsetnp setnb outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xinvsetpp
xinvsetnn setnb outn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xinvsetpn

* set devices
xsetq q setpb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overpowers xholdqn with margin at slow_hot
xsetqb qb setnb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xsetq

* holding pair
xholdqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ falling edge into 25 fF within 0.4 ns at slow_hot
xholdqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds q high, xsetq drives the rising edge
xholdqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xholdqn
xholdqbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xholdqp

* tail keeper
xkeep tail vss vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so it holds the tail without raising the input pair's current density

* wire loads
* The bottom plates carry the MIM capacitor's plate-to-substrate capacitance. The q wire runs
* beside vdd, so every latch powers up with q high rather than resolving a balanced state.
xwirebotp botp vss cparasitic c=12f
xwirebotn botn vss cparasitic c=12f
xwiregatep gatep vss cparasitic c=3f
xwiregaten gaten vss cparasitic c=3f
xwireop outp vss cparasitic c=2f
xwireon outn vss cparasitic c=2f
xwireq q vdd cparasitic c=5f
xwireqb qb vss cparasitic c=5f
xwiresetp setpb vss cparasitic c=1f
xwiresetn setnb vss cparasitic c=1f
xwiretail tail vss cparasitic c=2f

.ends comparator
