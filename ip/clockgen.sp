* two-phase clock generator with early phases and strobes

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd vss

* invert the clock for phase 2
xclkb clkb clk vdd vss sg13g2_inv_1 $ drives one gate input

* gate each phase with the other one's delayed low state
xg1 g1 clk f2d vdd vss sg13g2_nand2_1 $ drives one inverter
xg2 g2 clkb f1d vdd vss sg13g2_nand2_1 $ drives one inverter
xn1 n1 g1 vdd vss sg13g2_inv_1 $ drives the delay line and one nand input
xn2 n2 g2 vdd vss sg13g2_inv_1 $ drives the delay line and one nand input

* delay the late phases by 0.7 to 1.3 ns, which sets how early p1e and p2e fall
* An RC ramp into an inverter pair, not a chain of delay cells. The chain's dozens of
* sequential edges cost the converter decks most of their time steps, and the kit's
* passives spread less over the corners than the cells do.
xrd1 n1 n1r vss rppd w=0.5u l=8.6u $ 4.5 kohm with 200 fF, tau 0.9 ns
xcd1 n1r vss cap_cmim w=11.5u l=11.5u $ 200 fF
xd1a n1s n1r vdd vss sg13g2_inv_1 $ squares the ramp
xd1b nd1 n1s vdd vss sg13g2_inv_4 $ drives the p1b driver and the p1 predriver
xrd2 n2 n2r vss rppd w=0.5u l=8.6u $ as for phase 1
xcd2 n2r vss cap_cmim w=11.5u l=11.5u $ as for phase 1
xd2a n2s n2r vdd vss sg13g2_inv_1 $ as for phase 1
xd2b nd2 n2s vdd vss sg13g2_inv_4 $ as for phase 1

* rise the early phases with the late ones and fall them with the undelayed ones
xe1 e1b n1 nd1 vdd vss sg13g2_nand2_1 $ drives two inverter inputs
xe2 e2b n2 nd2 vdd vss sg13g2_nand2_1 $ drives two inverter inputs
xe1i e1 e1b vdd vss sg13g2_inv_2 $ predriver of p1eb
xe2i e2 e2b vdd vss sg13g2_inv_2 $ predriver of p2eb

* early phase drivers
xp1e p1e e1b vdd vss sg13g2_inv_8 $ 0.25 pF in under 0.5 ns
xp1eb p1eb e1 vdd vss sg13g2_inv_8 $ 0.2 pF, as p1e
xp2e p2e e2b vdd vss sg13g2_inv_8 $ as p1e
xp2eb p2eb e2 vdd vss sg13g2_inv_8 $ as p1e

* late phase drivers
xk1 k1 nd1 vdd vss sg13g2_inv_4 $ predriver of p1 and of the strobe delay line
xk2 k2 nd2 vdd vss sg13g2_inv_4 $ as k1
xp1 p1 k1 vdd vss sg13g2_inv_16 $ 0.65 pF of switch gates in under 0.6 ns
xp1b p1b nd1 vdd vss sg13g2_inv_16 $ as p1
xp2 p2 k2 vdd vss sg13g2_inv_16 $ as p1
xp2b p2b nd2 vdd vss sg13g2_inv_16 $ as p1

* feed back from the loaded outputs, so the gap holds whatever the load
xf1 f1 p1 vdd vss sg13g2_inv_2 $ drives the delay line
xf2 f2 p2 vdd vss sg13g2_inv_2 $ as f1

* delay the feedback so the gap is at least 4 ns at fast_cold
xrh1 f1 f1r vss rppd w=0.5u l=30.8u $ 16 kohm with 400 fF, tau 6.4 ns, about 4.4 ns to the inverter threshold
xch1 f1r vss cap_cmim w=16.3u l=16.3u $ 400 fF
xh1a f1s f1r vdd vss sg13g2_inv_1 $ squares the ramp
xh1b f1d f1s vdd vss sg13g2_inv_1 $ drives one nand input
xrh2 f2 f2r vss rppd w=0.5u l=30.8u $ as for phase 1
xch2 f2r vss cap_cmim w=16.3u l=16.3u $ as for phase 1
xh2a f2s f2r vdd vss sg13g2_inv_1 $ as for phase 1
xh2b f2d f2s vdd vss sg13g2_inv_1 $ as for phase 1

* delay the strobes like a ladder tap
* The ramp is mostly rsil into cap_cmim, as a ladder section is, so the delay follows the taps' settling over the corners.
* A series rppd takes 40% of the resistance, because rsil alone (3100 ppm/K) spread the delay from 9.4 ns at fast_cold to 24.3 ns at slow_hot.
xrs1 k1 f1u vss rsil w=0.5u l=436u $ 6 kohm of the 10 kohm with 2.2 pF, tau 22 ns, about 16 ns to the inverter threshold
xrp1 f1u f1t vss rppd w=0.5u l=7.6u $ 4 kohm, nearly flat over temperature
xcs1 f1t vss cap_cmim w=38u l=38u $ 2.2 pF
xt1 t1 f1t vdd vss sg13g2_inv_1 $ squares the ramp
xrs2 k2 f2u vss rsil w=0.5u l=436u $ as for phase 1
xrp2 f2u f2t vss rppd w=0.5u l=7.6u $ as for phase 1
xcs2 f2t vss cap_cmim w=38u l=38u $ as for phase 1
xt2 t2 f2t vdd vss sg13g2_inv_1 $ as for phase 1

* hold each strobe low from the delayed edge until its phase falls
xa1 a1 p1 t1 vdd vss sg13g2_nand2_1 $ drives one buffer
xa2 a2 p2 t2 vdd vss sg13g2_nand2_1 $ as a1
xs1 stb2b a1 vdd vss sg13g2_buf_8 $ 16 stage-2 comparators and wire, 0.2 pF
xs2 stb1b a2 vdd vss sg13g2_buf_8 $ 31 stage-1 and flash comparators and wire, 0.3 pF

* local wires
xw1 f1d vss cparasitic c=3f
xw2 f2d vss cparasitic c=3f
xw3 nd1 vss cparasitic c=3f
xw4 nd2 vss cparasitic c=3f

.ends clockgen
