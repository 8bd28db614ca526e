* firsigma clock generator: non-overlapping phases, early phases, comparator strobe and logic clock

* Gate primitives, sizes in microns. PMOS fingers stay at or below 8 um, because the kit's model
* loses most of its drive per micron beyond about 15 um a finger (120 um in one finger gives a quarter).
.subckt clk_inv a y vdda vssa wn=0.5 wp=1 ngp=1
xmn y a vssa vssa sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from the instance
xmp y a vdda vdda sg13_lv_pmos w={wp*1u} l=0.13u ng={ngp} as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; twice the nmos for equal edges
.ends

.subckt clk_slowinv a y vdda vssa
xmn y a vssa vssa sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel, about 0.3 ns a stage at ss_cold
xmp y a vdda vdda sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos for equal edges
.ends

.subckt clk_nor2 a b y vdda vssa wn=1 wp=4
xmna y a vssa vssa sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from the instance
xmnb y b vssa vssa sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from the instance
xmpa mid a vdda vdda sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; series pair, four times the nmos
xmpb y b mid vdda sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; series pair, four times the nmos
.ends

* Inverter whose rising edge is slowed by rppd and cap_cmim. Poly and MIM vary less over corners than
* gates, so this sets the long delays.
.subckt clk_slowrise a y vdda vssa wn=2 wp=2 rl=10 cw=5
xmn y a vssa vssa sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; fast falling edge
xmp r a vdda vdda sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; on-resistance well below the resistor
xr r y vssa rppd w=0.5u l={rl*1u} ; about 0.86 kohm per micron of length
xc y vssa cap_cmim w={cw*1u} l={cw*1u} ; sets the delay with the resistor
.ends

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe strobeb clkl vdda vssa

* input
xin0 clk ckb vdda vssa clk_inv wn=1 wp=2 ngp=1 ; light load on the 50 ohm clock line
xin1 ckb ck vdda vssa clk_inv wn=2 wp=4 ngp=1 ; drives the delay chain and the strobe

* CLK delayed for the phases and the logic clock
* The phases follow the strobe by this delay on both edges, so the decision, the logic clock and
* the scrambler's select path all fit before p2. Gates, not an RC, so that it tracks the
* comparators' decision over the corners and every edge stays sharp.
xd1 ck d1 vdda vssa clk_slowinv
xd2 d1 d2 vdda vssa clk_slowinv
xd3 d2 d3 vdda vssa clk_slowinv
xd4 d3 d4 vdda vssa clk_slowinv
xd5 d4 d5 vdda vssa clk_slowinv
xd6 d5 d6 vdda vssa clk_slowinv
xdb1 d6 ckdb vdda vssa clk_inv wn=1 wp=2 ngp=1 ; drives the logic clock and the next buffer
xdb2 ckdb ckd vdda vssa clk_inv wn=2 wp=4 ngp=1 ; drives the stretch

* delayed CLK stretched at its falling edge by six more slow gates, so p1 ends about 3.5 ns
* (ff_cold) to 7.7 ns (ss_hot) after the strobe. An RC stretch here stopped whole runs with
* "timestep too small" where its slow ramp crossed the next inverter. The slow gate drives the
* PMOS at the rail, because on the one next to sb the falling output pulled it 0.5 V below ground.
xt1 ckd ta1 vdda vssa clk_slowinv
xt2 ta1 ta2 vdda vssa clk_slowinv
xt3 ta2 ta3 vdda vssa clk_slowinv
xt4 ta3 ta4 vdda vssa clk_slowinv
xt5 ta4 ta5 vdda vssa clk_slowinv
xt6 ta5 ta6 vdda vssa clk_slowinv
xst ta6 ckd sb vdda vssa clk_nor2 wn=1 wp=4 ; falls with ckd, rises 1.5 ns (ff_cold) after ckd falls
xss sb s vdda vssa clk_inv wn=1 wp=2 ngp=1 ; phase 2 request
xsr s sr vdda vssa clk_inv wn=1 wp=2 ngp=1 ; phase 1 request

* phase requests, each released by the other phase's late output through an RC
xr1 p2 f2 vssa rppd w=0.5u l=10u ; 8.6 kohm, with the cap most of the gap at ff_cold
xc1 f2 vssa cap_cmim w=4.4721u l=4.4721u ; 30 fF
xr2 p1 f1 vssa rppd w=0.5u l=10u ; 8.6 kohm, with the cap most of the gap at ff_cold
xc2 f1 vssa cap_cmim w=4.4721u l=4.4721u ; 30 fF
xn1 sr f2 r1 vdda vssa clk_nor2 wn=2 wp=8 ; sharp edges into both sides of the phase
xn2 s f1 r2 vdda vssa clk_nor2 wn=2 wp=8 ; sharp edges into both sides of the phase

* phase 1: the late side holds on for the RC when the request falls
xa1 r1 a1 vdda vssa clk_slowrise wn=2 wp=6 rl=16.5 cw=4.1633 ; 26 fF, most of the early lead
xk1 a1 k1 vdda vssa clk_inv wn=3.5 wp=7 ngp=1 ; fanout 3 into both output paths
xf1 a1 k1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; snaps the slow node once it trips, weak against the pull-down
* The early side starts with a minimum gate on purpose. Its slow edge costs about what the restoring
* gate of the late side costs, in every corner, so the lead stays near the RC alone.
xe1 r1 a1e vdda vssa clk_inv wn=0.15 wp=0.3 ngp=1 ; minimum width, see above
xi1b k1 i1b vdda vssa clk_inv wn=3 wp=6 ngp=1 ; fanout 4 into the output gate
xi1c i1b p1 vdda vssa clk_inv wn=11 wp=22 ngp=3 ; p1, 260 fF in 0.25 ns
xj1b k1 p1b vdda vssa clk_inv wn=7 wp=14 ngp=2 ; p1b, 410 fF, one gate so it lines up with p1
xe1a a1e e1a vdda vssa clk_inv wn=1 wp=2 ngp=1 ; three gates, as the late side
xe1b e1a e1b vdda vssa clk_inv wn=0.5 wp=1 ngp=1 ; three gates, as the late side
xe1c e1b p1e vdda vssa clk_inv wn=2.4 wp=4.8 ngp=1 ; p1e, 80 fF
xe1d p1e p1eb vdda vssa clk_inv wn=0.5 wp=1 ngp=1 ; p1eb, 20 fF, one gate behind p1e

* phase 2: the late side holds on for the RC when the request falls
xa2 r2 a2 vdda vssa clk_slowrise wn=2 wp=6 rl=16 cw=4.1633 ; 26 fF, most of the early lead
xk2 a2 k2 vdda vssa clk_inv wn=3.5 wp=7 ngp=1 ; fanout 3 into both output paths
xf2 a2 k2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; snaps the slow node once it trips, weak against the pull-down
xe2 r2 a2e vdda vssa clk_inv wn=0.15 wp=0.3 ngp=1 ; minimum width, as in phase 1
xi2b k2 i2b vdda vssa clk_inv wn=3 wp=6 ngp=1 ; fanout 4 into the output gate
xi2c i2b p2 vdda vssa clk_inv wn=11 wp=22 ngp=3 ; p2, 430 fF in 0.25 ns
xj2b k2 p2b vdda vssa clk_inv wn=7 wp=14 ngp=2 ; p2b, 385 fF, one gate so it lines up with p2
xe2a a2e e2a vdda vssa clk_inv wn=1 wp=2 ngp=1 ; three gates, as the late side
xe2b e2a e2b vdda vssa clk_inv wn=0.5 wp=1 ngp=1 ; three gates, as the late side
xe2c e2b p2e vdda vssa clk_inv wn=2.4 wp=4.8 ngp=1 ; p2e, 80 fF
xe2d p2e p2eb vdda vssa clk_inv wn=2 wp=4 ngp=1 ; p2eb, 105 fF, one gate behind p2e

* strobe and logic clock
xs1 ck strobe vdda vssa clk_inv wn=3 wp=6 ngp=1 ; strobe, 85 fF
xs2 strobe strobeb vdda vssa clk_inv wn=0.75 wp=1.5 ngp=1 ; strobeb, 30 fF
xl1 ckdb clkl vdda vssa clk_inv wn=1 wp=2 ngp=1 ; clkl, wire only

* wire loads
xcwp1 p1 vssa cparasitic c=20f
xcwp1b p1b vssa cparasitic c=20f
xcwp1e p1e vssa cparasitic c=20f
xcwp1eb p1eb vssa cparasitic c=20f
xcwp2 p2 vssa cparasitic c=20f
xcwp2b p2b vssa cparasitic c=20f
xcwp2e p2e vssa cparasitic c=20f
xcwp2eb p2eb vssa cparasitic c=20f
xcwstrobe strobe vssa cparasitic c=20f
xcwstrobeb strobeb vssa cparasitic c=20f
xcwclkl clkl vssa cparasitic c=20f
xcwckb ckb vssa cparasitic c=5f
xcwck ck vssa cparasitic c=5f
xcwckd ckd vssa cparasitic c=5f
xcwckdb ckdb vssa cparasitic c=5f
xcws s vssa cparasitic c=5f
xcwsb sb vssa cparasitic c=5f
xcwr1 r1 vssa cparasitic c=5f
xcwr2 r2 vssa cparasitic c=5f
.ends
