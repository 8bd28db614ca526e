* firsigma second integrator with its folded-cascode OTA

.subckt ota2_core inp inn outp outn cmfb vbcm ib vdda vssa

* bias from the 10 uA sunk at ib
* PMOS fingers stay at or below about 10 um, because the kit's model loses current per micron beyond about
* 15 um a finger and copies of unequal finger width then disagree.
xmpd ib ib vdda vdda sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 10 uA reference diode, tail mirror unit
xmpbn vbn ib vdda vdda sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 10 uA into the sink replica
xmnbc vbn vcn rbn vssa sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one cascode finger, fold voltage replica
xmnbn rbn vbn vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one sink finger at 10 uA
xmpcn vcn ib vdda vdda sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 10 uA into the cascode diode
xmncn vcn vcn vssa vssa sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, vgs of cascode plus sink vds

* CMFB reference
* The top sources carry the small difference of the sink and pair currents, so vbcm comes from a 0.3 scale
* copy of the whole fold node with every device at its real drain voltage. A copy of the sinks alone put
* the output common mode 5 to 30 mV low over corners.
xmpbt rtr ib vdda vdda sg13_lv_pmos w=42u l=1u ng=4 as=14.28p ad=14.28p ps=84.68u pd=84.68u ; 21 uA, 0.3 of the tail half
xmrip rbp inp rtr rtr sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; pair copy at the pair density, on the real input common mode
xmrin rbp inn rtr rtr sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; pair copy at the pair density, on the real input common mode
xmnbp rbp vbn vssa vssa sg13_lv_nmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 30 uA, three sink fingers
xmnbpc vbcm vcn rbp vssa sg13_lv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; 9 uA at the output cascode density
xmpbc vbcm vcp rtp vdda sg13_lv_pmos w=5.4u l=0.3u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; 9 uA at the output cascode density
xmpbp rtp vbcm vdda vdda sg13_lv_pmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; 9 uA at the top-source density, sets vbcm
xcbcm vbcm vdda cap_cmim w=11.547u l=11.547u ; holds vbcm against the refresh kicks

* pmos cascode bias
xmncp rcp vbn vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA out of the cascode diode
xmncpc vcp vcn rcp vssa sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode, same vds as the sinks
xmpcp vcp vcp vdda vdda sg13_lv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; weak diode, 0.25 V across the top sources at ss_hot

* input pair and tail
xmtail tail ib vdda vdda sg13_lv_pmos w=280u l=1u ng=28 as=95.2p ad=95.2p ps=560.68u pd=560.68u ; 140 uA, 14 times the diode
* The pair's bulk is tied to the tail node to avoid body effect, because headroom at 1.08 V is short.
xmin1 foldn inp tail tail sg13_lv_pmos w=80u l=0.3u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; gm 1.2 mS at 70 uA, near weak inversion
xmin2 foldp inn tail tail sg13_lv_pmos w=80u l=0.3u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; gm 1.2 mS at 70 uA, near weak inversion

* folding sinks and nmos cascodes
xmsinkp foldp vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=10 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 100 uA, long for output resistance at 125 C
xmsinkn foldn vbn vssa vssa sg13_lv_nmos w=40u l=2u ng=10 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 100 uA, long for output resistance at 125 C
xmcnp outp vcn foldp vssa sg13_lv_nmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 30 uA, long for gain at 125 C
xmcnn outn vcn foldn vssa sg13_lv_nmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 30 uA, long for gain at 125 C

* pmos cascodes and top sources on cmfb
xmcpp outp vcp topp vdda sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=36.68u pd=36.68u ; 30 uA, 0.23 V drop at ss_hot
xmcpn outn vcp topn vdda sg13_lv_pmos w=18u l=0.3u ng=3 as=6.12p ad=6.12p ps=36.68u pd=36.68u ; 30 uA, 0.23 V drop at ss_hot
xmtopp topp cmfb vdda vdda sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 30 uA, high vsg keeps the cmfb load small
xmtopn topn cmfb vdda vdda sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 30 uA, high vsg keeps the cmfb load small

* wire loads
xcwt tail vssa cparasitic c=5f
xcwfp foldp vssa cparasitic c=5f
xcwfn foldn vssa cparasitic c=5f
.ends

.subckt ota2_cmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdda vssa

* sense caps
xcsp outp cmfb cap_cmim w=5.7735u l=5.7735u ; sense, light on the output
xcsn outn cmfb cap_cmim w=5.7735u l=5.7735u ; sense, light on the output

* refresh caps, charged to vcm minus vbcm in p2, across the sense caps in p1
xcrp rop rcp cap_cmim w=5.7735u l=5.7735u ; refresh, removes a third of the cmfb error each clock
xcrn ron rcn cap_cmim w=5.7735u l=5.7735u

* refresh switches, transmission gates of long channel at mid-rail, small for the 50 fF caps
xsopn outp p1 rop vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsopp outp p1b rop vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscpn cmfb p1 rcp vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscpp cmfb p1b rcp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvpn vcm p2 rop vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsvpp vcm p2b rop vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbpn vbcm p2 rcp vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbpp vbcm p2b rcp vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsonn outn p1 ron vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsonp outn p1b ron vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscnn cmfb p1 rcn vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscnp cmfb p1b rcn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvnn vcm p2 ron vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsvnp vcm p2b ron vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbnn vbcm p2 rcn vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbnp vbcm p2b rcn vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummy switches on cmfb take back the channel charge that the refresh switches release there when p1 opens.
* Without them the output common mode sat about 11 mV low through p2. The PMOS dummy is 5 % wider than one
* switch, which centres the residue between sharp testbench clocks and the clock generator's own edges.
xsdn cmfb p1b cmfb vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one switch, since each of two gives half its charge
xsdp cmfb p1 cmfb vdda sg13_lv_pmos w=1.05u l=0.5u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u ; one switch and 5 %, see above

xcwc cmfb vssa cparasitic c=5f
.ends

* ota2 and int2 are assembled from sub-blocks so that the loop-gain testbench can put its probes between
* the OTA core outputs and everything they drive, CMFB sense caps included.
.subckt ota2 inp inn outp outn vcm p1 p1b p2 p2b ib vdda vssa
xcore inp inn outp outn cmfb vbcm ib vdda vssa ota2_core
xcmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdda vssa ota2_cmfb
.ends

.subckt int2_sc x1p x1n vcm vcmi sump sumn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst_n vdda vssa

* sampling and integrating caps
xcsp tpp bpp cap_cmim w=18.2574u l=18.2574u ; 0.5 pF, gain 2 with Cint2
xcsn tpn bpn cap_cmim w=18.2574u l=18.2574u ; 0.5 pF, gain 2 with Cint2
xcip sump x2p cap_cmim w=12.9099u l=12.9099u ; 0.25 pF, kT/C of the second stage
xcin sumn x2n cap_cmim w=12.9099u l=12.9099u ; 0.25 pF, kT/C of the second stage

* bottom plates to x1 in p1, to vcm in p2
xsxpn x1p p1 bpp vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel, 3.5 kohm at ss_cold
xsxpp x1p p1b bpp vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel, 3.5 kohm at ss_cold
xsvpn vcm p2 bpp vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel, sets the common mode only
xsvpp vcm p2b bpp vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel, sets the common mode only
xsxnn x1n p1 bpn vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel, 3.5 kohm at ss_cold
xsxnp x1n p1b bpn vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel, 3.5 kohm at ss_cold
xsvnn vcm p2 bpn vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel, sets the common mode only
xsvnp vcm p2b bpn vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel, sets the common mode only
* The bottom plates are also shorted together in p2, so the differential charge sees a low resistance
* and the Cs2 switch pole stays well above the loop crossover at ss_cold.
xsbbn bpp p2 bpn vssa sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; long channel, 1.2 kohm at ss_cold
xsbbp bpp p2b bpn vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; long channel, 1.2 kohm at ss_cold

* top plates to vcmi in p1e, to the summing node in p2
xsrp tpp p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near ground, 0.5 kohm at ss_cold
xssp tpp p2 sump vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 kohm at ss_cold, in the loop
xsrn tpn p1e vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near ground, 0.5 kohm at ss_cold
xssn tpn p2 sumn vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 kohm at ss_cold, in the loop

* reset: summing nodes held at vcmi, outputs shorted
xrsi1 rst rst_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xrsi2 rst rst_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xrsh1 sump rst vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, no Vds once running
xrsh2 sumn rst vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, no Vds once running
xrss1 x2p rst x2n vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long channel for mid-rail, 3.5 kohm at ss_cold
xrss2 x2p rst_n x2n vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long channel for mid-rail, 3.5 kohm at ss_cold

* wire loads
xcwsump sump vssa cparasitic c=5f
xcwsumn sumn vssa cparasitic c=5f
xcwtpp tpp vssa cparasitic c=5f
xcwtpn tpn vssa cparasitic c=5f
xcwx2p x2p vssa cparasitic c=20f
xcwx2n x2n vssa cparasitic c=20f
xcwp1 p1 vssa cparasitic c=10f
xcwp1b p1b vssa cparasitic c=10f
xcwp1e p1e vssa cparasitic c=5f
xcwp2 p2 vssa cparasitic c=10f
xcwp2b p2b vssa cparasitic c=10f
xcwrst rst vssa cparasitic c=10f
.ends

.subckt int2 x1p x1n vcm vcmi x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb ib rst_n vdda vssa
xsc x1p x1n vcm vcmi sump sumn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst_n vdda vssa int2_sc
* The p-side summing node drives inn, so x2p rises with x1p.
xota sumn sump x2p x2n vcm p1 p1b p2 p2b ib vdda vssa ota2
.ends
