* int1: first integrator of firsigma with OTA1, the DAC slices and the bootstrapped input switches

* OTA1 core, folded cascode with a PMOS input pair
.subckt ota1core inp inn outp outn cmfb vbn ib vdda vssa

* PMOS sources
* Every PMOS source is a whole number of 9.3/0.8 um fingers, the reference diode's own finger.
XMB0 ib ib vdda vdda sg13_lv_pmos w=9.3u l=0.8u ng=1 as=3.162p ad=3.162p ps=19.28u pd=19.28u ; reference diode
XMB1 pfeed ib vdda vdda sg13_lv_pmos w=9.3u l=0.8u ng=1 as=3.162p ad=3.162p ps=19.28u pd=19.28u ; one top-source finger into the sink reference
XMB3 vbcn ib vdda vdda sg13_lv_pmos w=9.3u l=0.8u ng=1 as=3.162p ad=3.162p ps=19.28u pd=19.28u ; one finger into the NMOS cascode replica
XMB7 rtail ib vdda vdda sg13_lv_pmos w=18.6u l=0.8u ng=2 as=6.324p ad=6.324p ps=37.88u pd=37.88u ; two tail fingers at the tail's Vsd
XM0 tail ib vdda vdda sg13_lv_pmos w=446.4u l=0.8u ng=48 as=151.8p ad=151.8p ps=893.5u pd=893.5u ; tail, 48 fingers, 478 uA at tt
XM9 srcn ib vdda vdda sg13_lv_pmos w=111.6u l=0.8u ng=12 as=37.94p ad=37.94p ps=223.9u pd=223.9u ; top source, 12 fingers, 113 uA at tt, long for low flicker noise
XM10 srcp ib vdda vdda sg13_lv_pmos w=111.6u l=0.8u ng=12 as=37.94p ad=37.94p ps=223.9u pd=223.9u ; top source, 12 fingers, 113 uA at tt, long for low flicker noise

* sink reference
* The sink reference carries what a fold sink carries: one top-source finger through a PMOS cascode at
* the top sources' Vsd, and a replica of half the tail with a pair finger on the real inputs.
XMB1C vbn vbcp pfeed vdda sg13_lv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; PMOS cascode density, 1 uA/um
XMB8 nref inp rtail rtail sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one pair finger
XMB9 nref inn rtail rtail sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one pair finger
XMB2 nref vbn vssa vssa sg13_lv_nmos w=9u l=2u ng=3 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; three sink fingers, 29 uA at tt
XMB2C vbn vbcn nref vssa sg13_lv_nmos w=13.3u l=1.2u ng=1 as=4.522p ad=4.522p ps=27.28u pd=27.28u ; NMOS cascode density, holds nref at the fold voltage

* cascode bias replicas
* Each cascode bias is a cascode finger run as a diode at a fraction of its density, on top of a source
* replica with twice the fingers it needs, so the source sits in triode. The fold nodes then sit 60 to
* 75 mV above the sinks' Vdsat and the top sources' drains 20 to 35 mV inside theirs at every corner,
* which leaves the PMOS cascodes their share of the 1.08 V.
XMB4 vbcn vbcn nrep vssa sg13_lv_nmos w=1.2u l=1.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1/11 of the cascode density
XMB5 nrep vbn vssa vssa sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; two sink fingers at 10 uA
XMB10 psink vbn vssa vssa sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one sink finger, 10 uA out of the PMOS replica
XMB11 vbcp vbcn psink vssa sg13_lv_nmos w=13.3u l=1.2u ng=1 as=4.522p ad=4.522p ps=27.28u pd=27.28u ; cascode, so the finger copies at the sinks' Vds
XMB6 vbcp vbcp prep vdda sg13_lv_pmos w=1.43u l=0.4u ng=1 as=0.486p ad=0.486p ps=3.54u pd=3.54u ; 1/7 of the PMOS cascode density
XMB12 prep ib vdda vdda sg13_lv_pmos w=18.6u l=0.8u ng=2 as=6.324p ad=6.324p ps=37.88u pd=37.88u ; two top-source fingers at 10 uA

* input pair
* The pair's n-well sits on the tail node to remove body effect, which buys headroom at 1.08 V.
XM1 foldn inp tail tail sg13_lv_pmos w=96u l=0.3u ng=24 as=32.64p ad=32.64p ps=192.7u pd=192.7u ; gm 2.9 mS at tt and 2.4 mS at ss_hot, for settling there
XM2 foldp inn tail tail sg13_lv_pmos w=96u l=0.3u ng=24 as=32.64p ad=32.64p ps=192.7u pd=192.7u ; gm 2.9 mS at tt and 2.4 mS at ss_hot, for settling there

* folding sinks, steered whole by the CMFB
XM3 foldn cmfb vssa vssa sg13_lv_nmos w=108u l=2u ng=36 as=36.72p ad=36.72p ps=216.7u pd=216.7u ; 36 reference fingers, 352 uA at tt, long for output resistance
XM4 foldp cmfb vssa vssa sg13_lv_nmos w=108u l=2u ng=36 as=36.72p ad=36.72p ps=216.7u pd=216.7u ; 36 reference fingers, 352 uA at tt, long for output resistance

* output cascodes
XM5 outn vbcn foldn vssa sg13_lv_nmos w=160u l=1.2u ng=20 as=54.4p ad=54.4p ps=320.7u pd=320.7u ; long for gain, short enough for the fold pole
XM6 outp vbcn foldp vssa sg13_lv_nmos w=160u l=1.2u ng=20 as=54.4p ad=54.4p ps=320.7u pd=320.7u ; long for gain, short enough for the fold pole
XM7 outn vbcp srcn vdda sg13_lv_pmos w=120u l=0.4u ng=20 as=40.8p ad=40.8p ps=240.7u pd=240.7u ; wide for a low Vdsat at ss_hot
XM8 outp vbcp srcp vdda sg13_lv_pmos w=120u l=0.4u ng=20 as=40.8p ad=40.8p ps=240.7u pd=240.7u ; wide for a low Vdsat at ss_hot

* wire loads
XCW1 tail vssa cparasitic c=15f
XCW2 foldn vssa cparasitic c=10f
XCW3 foldp vssa cparasitic c=10f
XCW4 outn vssa cparasitic c=20f
XCW5 outp vssa cparasitic c=20f
XCW6 ib vssa cparasitic c=10f
XCW7 cmfb vssa cparasitic c=10f
.ends ota1core

* switched-capacitor CMFB of OTA1, refreshed in p1 and shared in p2
.subckt ota1cmfb outp outn cmfb vcm vbn p1 p1b p2 p2b vdda vssa

* sense and refresh caps
XCS1 cmfb outp cap_cmim w=14.09u l=14.09u ; sense 300 fF, the pair against 3.1 pF of sink gates on cmfb
XCS2 cmfb outn cap_cmim w=14.09u l=14.09u ; sense 300 fF, the pair against 3.1 pF of sink gates on cmfb
XCR1 refbp refap cap_cmim w=9.95u l=9.95u ; refresh 150 fF, half the sense cap
XCR2 refbn refan cap_cmim w=9.95u l=9.95u ; refresh 150 fF, half the sense cap

* refresh to vcm and vbn in p1
* Transmission gates of long channel, because vcm and vbn sit near mid-rail at 1.08 V.
XMR1 refap p1 vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 refap p1b vcm vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3 refan p1 vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 refan p1b vcm vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR5 refbp p1 vbn vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR6 refbp p1b vbn vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR7 refbn p1 vbn vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR8 refbn p1b vbn vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* share with the sense caps in p2, the same gates as the refresh
XMS1 refap p2 outp vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 refap p2b outp vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 refan p2 outn vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 refan p2b outn vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS5 refbp p2 cmfb vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 refbp p2b cmfb vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS7 refbn p2 cmfb vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 refbn p2b cmfb vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummies on cmfb
* They take back the channel charge that MS5 and MS7 leave on cmfb when p2 falls, which otherwise
* lifts the output CM by several mV through p1.
XMD1 cmfb p2b cmfb vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the channel of MS5 and MS7
XMD2 cmfb p2 cmfb vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the channel of MS6 and MS8
.ends ota1cmfb

* OTA1 with its CMFB
.subckt ota1 inp inn outp outn vcm p1 p1b p2 p2b ib vdda vssa
xcore inp inn outp outn cmfb vbn ib vdda vssa ota1core
xcmfb outp outn cmfb vcm vbn p1 p1b p2 p2b vdda vssa ota1cmfb
.ends ota1

* boosted gate of the eight input switches of one side
.subckt bootstrap vin boost p1 p1b vdda vssa

* boost cap, charged to vdda in p2 and stacked on vin in p1
XCB top bot cap_cmim w=18.2u l=18.2u ; 500 fF, about 3x the gate line, boosts it by about 0.75 vdda

* recharge in p2
* The n-wells of MT and MG sit on the boosted top node, so no junction of theirs sees more than vin.
XMT top boost vdda top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores the charge the line takes each cycle
XMB bot p1b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the bottom plate down first, 0.2 ns

* stack on vin in p1
XMI vin boost bot vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same drive as the input switches
* MK lifts the bottom plate toward vin at the p1 edge, before the line is up. Without it the
* plate floats while MG shares the top charge with the line, and dips 0.35 V below ground.
XMK vin p1 bot vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; kick-start, weak so the line keeps up with the top plate
XMG top h boost top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; charges the gate line in about 0.1 ns
XMH1 h boost bot vssa sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds h on vin, loses to MH3
XMH2 h p1 bot vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts MG at the p1 edge
XMH3 h early vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns MG off once the line is down to vdda

* discharge in two steps
* MB first drops the line from its boosted level to about vdda through MG. MH3 then opens MG, and
* only after that MD discharges the line through the cascode MC, so the boost cap keeps its charge
* and neither plate is dragged below ground. MC's gate sits at vdda, which keeps its drain-gate and
* drain-source voltages in bounds while the line is boosted. Its drain junction still sees the whole
* line (1.88 V at ff_cold with +FS) while MC carries no current.
XMC boost vdda mid vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, mid stays below vdda
XMD mid late vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; final discharge to ground

* delays for MH3 and the second step
XMD1 early p1b vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow inverter, about 0.15 ns
XMD2 early p1b vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow inverter, about 0.15 ns
XMD3 late early vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives MD
XMD4 late early vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow rise, MD waits for MG to open

* The input switches and MI, MH1 have their gates on the boosted line. Their channels are
* inverted whenever the line is high, so the oxide sees about 0.75 vdda, not the 1.9 V to the bulk.

XCW1 boost vssa cparasitic c=20f
XCW2 top vssa cparasitic c=5f
XCW3 bot vssa cparasitic c=5f
.ends bootstrap

* one DAC element: a unit cap per side with its input and reference switches
.subckt dacslice vinp vinn boostp boostn topp topn vrefp vrefn sel p2 vdda vssa

* unit caps
XCUP topp botp cap_cmim w=9.075u l=9.075u ; 125 fF unit
XCUN topn botn cap_cmim w=9.075u l=9.075u ; 125 fF unit

* bootstrapped input switches
XMIP botp boostp vinp vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1 kohm, tau 0.13 ns
XMIN botn boostn vinn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1 kohm, tau 0.13 ns

* reference switches
XMRP1 botp uppb vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vrefp with 0.9 V of gate drive
XMRP2 botp dnp vrefn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vrefn with 0.78 V of gate drive at 1.08 V
XMRN1 botn upnb vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vrefp with 0.9 V of gate drive
XMRN2 botn dnn vrefn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vrefn with 0.78 V of gate drive at 1.08 V

* drivers: a minimum inverter, then NANDs of sel and selb with p2 that enable
* the reference switches only in p2
XML1 selb sel vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XML2 selb sel vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XML3 uppb sel nand1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 nand1 p2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 uppb sel vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6 uppb p2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7 upnb selb nand2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8 nand2 p2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9 upnb selb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML10 upnb p2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11 dnn uppb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a 2 um switch
XML12 dnn uppb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a 2 um switch
XML13 dnp upnb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a 2 um switch
XML14 dnp upnb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a 2 um switch

XCW1 botp vssa cparasitic c=5f
XCW2 botn vssa cparasitic c=5f
.ends dacslice

* switched-capacitor network of int1 around OTA1
.subckt int1sc vinp vinn vrefp vrefn vcmi sump sumn x1p x1n sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1b p1e p2 rst_n vdda vssa

* boosted gates
xbootp vinp boostp p1 p1b vdda vssa bootstrap
xbootn vinn boostn p1 p1b vdda vssa bootstrap

* DAC elements
xdac0 vinp vinn boostp boostn topp topn vrefp vrefn sel0 p2 vdda vssa dacslice
xdac1 vinp vinn boostp boostn topp topn vrefp vrefn sel1 p2 vdda vssa dacslice
xdac2 vinp vinn boostp boostn topp topn vrefp vrefn sel2 p2 vdda vssa dacslice
xdac3 vinp vinn boostp boostn topp topn vrefp vrefn sel3 p2 vdda vssa dacslice
xdac4 vinp vinn boostp boostn topp topn vrefp vrefn sel4 p2 vdda vssa dacslice
xdac5 vinp vinn boostp boostn topp topn vrefp vrefn sel5 p2 vdda vssa dacslice
xdac6 vinp vinn boostp boostn topp topn vrefp vrefn sel6 p2 vdda vssa dacslice
xdac7 vinp vinn boostp boostn topp topn vrefp vrefn sel7 p2 vdda vssa dacslice

* top-plate switches
* Gate tunnelling and off-state noise of these switches on the summing nodes is integrated on
* Cint and dominates the noise below 10 kHz, so they are kept as narrow as settling allows.
XMT1 topp p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; resets 1 pF well inside p1, narrow for less leakage noise
XMT2 topn p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; resets 1 pF well inside p1, narrow for less leakage noise
XMT3 topp p2 sump vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; about 200 ohm, 0.2 ns with the unit caps
XMT4 topn p2 sumn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; about 200 ohm, 0.2 ns with the unit caps

* reset
* While rst_n is low the summing nodes are held at vcmi and the outputs are shorted together, so
* the OTA keeps a closed loop through the short and leaves reset with x1 near zero whatever its offset.
XRI1 rst rst_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XRI2 rst rst_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XRH1 sump rst vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, no Vds once running
XRH2 sumn rst vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, no Vds once running
XRS1 x1p rst x1n vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel for mid-rail, 3.5 kohm at ss_cold
XRS2 x1p rst_n x1n vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel for mid-rail, 3.5 kohm at ss_cold

* integrating caps, sixteen DAC units a side (2 pF), drawn in the DAC units' common-centroid array
XCIP1 sump x1p cap_cmim w=9.075u l=9.075u ; the DAC unit, so k1 is a ratio of units
XCIP2 sump x1p cap_cmim w=9.075u l=9.075u
XCIP3 sump x1p cap_cmim w=9.075u l=9.075u
XCIP4 sump x1p cap_cmim w=9.075u l=9.075u
XCIP5 sump x1p cap_cmim w=9.075u l=9.075u
XCIP6 sump x1p cap_cmim w=9.075u l=9.075u
XCIP7 sump x1p cap_cmim w=9.075u l=9.075u
XCIP8 sump x1p cap_cmim w=9.075u l=9.075u
XCIP9 sump x1p cap_cmim w=9.075u l=9.075u
XCIP10 sump x1p cap_cmim w=9.075u l=9.075u
XCIP11 sump x1p cap_cmim w=9.075u l=9.075u
XCIP12 sump x1p cap_cmim w=9.075u l=9.075u
XCIP13 sump x1p cap_cmim w=9.075u l=9.075u
XCIP14 sump x1p cap_cmim w=9.075u l=9.075u
XCIP15 sump x1p cap_cmim w=9.075u l=9.075u
XCIP16 sump x1p cap_cmim w=9.075u l=9.075u
XCIN1 sumn x1n cap_cmim w=9.075u l=9.075u ; the DAC unit, so that k1 is a ratio of units
XCIN2 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN3 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN4 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN5 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN6 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN7 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN8 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN9 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN10 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN11 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN12 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN13 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN14 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN15 sumn x1n cap_cmim w=9.075u l=9.075u
XCIN16 sumn x1n cap_cmim w=9.075u l=9.075u

* wire loads
XCW1 sump vssa cparasitic c=20f
XCW2 sumn vssa cparasitic c=20f
XCW3 topp vssa cparasitic c=30f
XCW4 topn vssa cparasitic c=30f
XCW5 x1p vssa cparasitic c=40f
XCW6 x1n vssa cparasitic c=40f
XCW7 p1 vssa cparasitic c=30f
XCW8 p1b vssa cparasitic c=30f
XCW9 p1e vssa cparasitic c=20f
XCW10 p2 vssa cparasitic c=50f
XCW11 rst vssa cparasitic c=10f
.ends int1sc

* first integrator
.subckt int1 vinp vinn vrefp vrefn vcm vcmi x1p x1n sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1b p1e p1eb p2 p2b p2e p2eb ib rst_n vdda vssa
* p1eb, p2e and p2eb are not needed here.
xsc vinp vinn vrefp vrefn vcmi sump sumn x1p x1n sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 p1 p1b p1e p2 rst_n vdda vssa int1sc
* The p-side summing node drives the inverting input, so x1p rises with vinp.
xota sumn sump x1p x1n vcm p1 p1b p2 p2b ib vdda vssa ota1
XCW1 p2b vssa cparasitic c=20f
.ends int1
