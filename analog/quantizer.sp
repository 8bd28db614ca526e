* firsigma nine-level quantizer: resistor ladder, passive adders, StrongARM comparators

* Reference ladder
.subckt qladder vrefp vrefn n1 n3 n5 n7 n9 n11 n13 n15 vssa

* sixteen equal segments, wide for matching
XR16 vrefp n15 vssa rppd w=1u l=3.6u    ; 1 kohm each, 37 uA through the ladder
XR15 n15 n14 vssa rppd w=1u l=3.6u
XR14 n14 n13 vssa rppd w=1u l=3.6u
XR13 n13 n12 vssa rppd w=1u l=3.6u
XR12 n12 n11 vssa rppd w=1u l=3.6u
XR11 n11 n10 vssa rppd w=1u l=3.6u
XR10 n10 n9 vssa rppd w=1u l=3.6u
XR9 n9 n8 vssa rppd w=1u l=3.6u
XR8 n8 n7 vssa rppd w=1u l=3.6u
XR7 n7 n6 vssa rppd w=1u l=3.6u
XR6 n6 n5 vssa rppd w=1u l=3.6u
XR5 n5 n4 vssa rppd w=1u l=3.6u
XR4 n4 n3 vssa rppd w=1u l=3.6u
XR3 n3 n2 vssa rppd w=1u l=3.6u
XR2 n2 n1 vssa rppd w=1u l=3.6u
XR1 n1 vrefn vssa rppd w=1u l=3.6u

* Tap lines to the adders
XCW1 n1 vssa cparasitic c=15f
XCW3 n3 vssa cparasitic c=15f
XCW5 n5 vssa cparasitic c=15f
XCW7 n7 vssa cparasitic c=15f
XCW9 n9 vssa cparasitic c=15f
XCW11 n11 vssa cparasitic c=15f
XCW13 n13 vssa cparasitic c=15f
XCW15 n15 vssa cparasitic c=15f
.ends qladder

* Transmission gate for mid-rail nodes
.subckt qtg a b on onb vdda vssa wn=0.5u
XMN a on b vssa sg13_lv_nmos w={wn} l=0.5u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}             ; long channel, 34 kohm at 0.6 V and ss_cold
XMP a onb b vdda sg13_lv_pmos w={2*wn} l=0.5u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={2*(2*wn+0.34u)} pd={2*(2*wn+0.34u)} ; twice the NMOS width for a flat on-resistance
.ends qtg

* Shared bottom plates
* All eight slices see the same u, x1 and x2, so their bottom plates share one node per input and
* side, tracked in p1 and parked at vcm in p2.
.subckt qinputs up un x1p x1n x2p x2n vcm bup bun bx1p bx1n bx2p bx2n p1 p1b p2 p2b vdda vssa

* Tracking in p1
XSUP up bup p1 p1b vdda vssa qtg wn=4u       ; eight units, 3.5 kohm at ss_cold
XSX1P x1p bx1p p1 p1b vdda vssa qtg wn=8u    ; 32 units, 1.5 kohm at ss_cold
XSX2P x2p bx2p p1 p1b vdda vssa qtg wn=4u    ; eight units
XSUN un bun p1 p1b vdda vssa qtg wn=4u       ; matches XSUP
XSX1N x1n bx1n p1 p1b vdda vssa qtg wn=8u    ; matches XSX1P
XSX2N x2n bx2n p1 p1b vdda vssa qtg wn=4u    ; matches XSX2P

* Bottom plates to vcm in p2
XSUPC vcm bup p2 p2b vdda vssa qtg wn=4u     ; same settling as the tracking gate
XSX1PC vcm bx1p p2 p2b vdda vssa qtg wn=8u   ; same settling as the tracking gate
XSX2PC vcm bx2p p2 p2b vdda vssa qtg wn=4u   ; same settling as the tracking gate
XSUNC vcm bun p2 p2b vdda vssa qtg wn=4u     ; matches XSUPC
XSX1NC vcm bx1n p2 p2b vdda vssa qtg wn=8u   ; matches XSX1PC
XSX2NC vcm bx2n p2 p2b vdda vssa qtg wn=4u   ; matches XSX2PC

* Wire loads along the slice row
XCWUP bup vssa cparasitic c=20f
XCWUN bun vssa cparasitic c=20f
XCWX1P bx1p vssa cparasitic c=30f
XCWX1N bx1n vssa cparasitic c=30f
XCWX2P bx2p vssa cparasitic c=20f
XCWX2N bx2n vssa cparasitic c=20f
.ends qinputs

* Adder slice: top plates, threshold capacitors and top-plate reset
* The threshold plates are shorted to each other in p2 instead of going to vcm. Their differential
* step is then exactly tapp minus tapn, with one gate fewer, so the vcm pin is not used here.
.subckt qslice bup bun bx1p bx1n bx2p bx2n tapp tapn vcm vresp vresn topp topn p1 p1b p2 p2b p2e vdda vssa

* p side capacitors
XCUP topp bup cap_cmim w=3.6u l=3.6u      ; unit 20 fF, weight 1 for u
XCX1P1 topp bx1p cap_cmim w=3.6u l=3.6u   ; weight 4 for x1, four units
XCX1P2 topp bx1p cap_cmim w=3.6u l=3.6u
XCX1P3 topp bx1p cap_cmim w=3.6u l=3.6u
XCX1P4 topp bx1p cap_cmim w=3.6u l=3.6u
XCX2P topp bx2p cap_cmim w=3.6u l=3.6u    ; weight 1 for x2
XCTP topp btp cap_cmim w=3.6u l=3.6u      ; weight 1 for the threshold

* n side capacitors
XCUN topn bun cap_cmim w=3.6u l=3.6u      ; unit 20 fF, weight 1 for u
XCX1N1 topn bx1n cap_cmim w=3.6u l=3.6u   ; weight 4 for x1, four units
XCX1N2 topn bx1n cap_cmim w=3.6u l=3.6u
XCX1N3 topn bx1n cap_cmim w=3.6u l=3.6u
XCX1N4 topn bx1n cap_cmim w=3.6u l=3.6u
XCX2N topn bx2n cap_cmim w=3.6u l=3.6u    ; weight 1 for x2
XCTN topn btn cap_cmim w=3.6u l=3.6u      ; weight 1 for the threshold

* Threshold plates
XSTP tapp btp p1 p1b vdda vssa qtg        ; one unit from a ladder tap
XSTN tapn btn p1 p1b vdda vssa qtg        ; matches XSTP
XSTS btp btn p2 p2b vdda vssa qtg         ; both plates near 0.6 V in p2

* Top plate reset
* The reset level sits near 0.3 V, where a PMOS has no overdrive, so an NMOS alone resets it.
XMRP topp p2e vresp vssa sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.3 ns against 20 ns of p2
XMRN topn p2e vresn vssa sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; matches XMRP

* Wire loads
XCWTP topp vssa cparasitic c=5f
XCWTN topn vssa cparasitic c=5f
.ends qslice

* Comparator: resistor-loaded preamplifier, StrongARM latch and SR latch
.subckt qcomp inp inn strobe p2eb out outb vdda vssa

* Preamplifier
* The preamplifier keeps the StrongARM kickback off the floating top plates and off the shared
* ladder taps, and its gain divides the latch offset. It settles in the 20 ns of p1.
XRT vdda ps vssa rppd w=0.5u l=64u                                                        ; 13 uA tail at 1.2 V, 8 uA at ss_cold
XP1 pa inp ps vdda sg13_lv_pmos w=24u l=0.5u ng=4 as=4.08p ad=4.08p ps=25u pd=25u         ; 12 um2, 0.9 mV pair sigma, weak inversion
XP2 pb inn ps vdda sg13_lv_pmos w=24u l=0.5u ng=4 as=4.08p ad=4.08p ps=25u pd=25u         ; matches XP1
XRLA pa vssa vssa rppd w=0.5u l=86u                                                       ; 45 kohm, gain 6 at tt and 4.4 at ss_hot, output near 0.3 V
XRLB pb vssa vssa rppd w=0.5u l=86u                                                       ; matches XRLA

* Kickback neutralization
* Each cross capacitor matches the input device's gate-drain capacitance, so the differential swing
* of pa and pb during regeneration no longer reaches the top plates. Without them the decided
* comparators kick the shared bottom plates and widen the outer thresholds by 2 to 3 mV at u.
XCNA inp pb cap_cmim w=2.5u l=2.5u                                                        ; 9.4 fF, about the gate-drain capacitance of XP1
XCNB inn pa cap_cmim w=2.5u l=2.5u                                                        ; matches XCNA

* Evaluate gate
* The latch also resets while p2e is high, so its reset kickback arrives while the top plates are
* still clamped, whatever the order of strobe and p2e at the end of the cycle.
XMGN1 enb strobe gs vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; stacked pull-down, fast tail turn-on
XMGN2 gs p2eb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; stacked pull-down
XMGP1 enb strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; reset edge is not timing critical
XMGP2 enb p2eb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; reset edge is not timing critical

* Tail and input pair
XMT tail enb vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8.4u pd=8.4u   ; peak tail current about 0.8 mA
XM1 da pb tail vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=10u pd=10u         ; 2.4 um2, 2 mV sigma before the preamplifier gain
XM2 db pa tail vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=10u pd=10u         ; matches XM1

* Regenerative latch
XM3 la lb da vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u         ; 0.8 um2, offset divided by the preamplifier gain
XM4 lb la db vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u         ; matches XM3
XM5 la lb vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u       ; 0.6 um2, regeneration gm
XM6 lb la vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u       ; matches XM5

* Reset to ground while disabled
* Only the latch nodes are reset. da and db drain through XM3 and XM4, whose gates sit at ground,
* and settle near the PMOS threshold long before the next strobe.
XMRC la enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears la and, through XM3, da
XMRD lb enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XMRC

* Latch node buffers
* Inverters isolate la and lb from the SR latch, because a latch input gate couples the held state
* back into the regenerating node and gives the threshold a memory of the last decision.
XMIAN sa la vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small load on la
XMIAP sa la vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; small load on la
XMIBN sb lb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; matches the la buffer
XMIBP sb lb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; matches the la buffer

* SR latch of NAND gates, set by sb low and reset by sa low
* out and outb are the latch nodes themselves. out holds the decision until the next strobe.
XMSP1 out sb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; drives the t line
XMSP2 out outb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives the t line
XMSN1 out sb qs1 vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; stacked pull-down of the t line
XMSN2 qs1 outb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; stacked pull-down of the t line
XMSP3 outb sa vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; same gate as out, equal load on sa and sb
XMSP4 outb out vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; same gate as out
XMSN3 outb sa qs2 vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; same gate as out
XMSN4 qs2 out vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; same gate as out

* Wire loads
XCWE enb vssa cparasitic c=3f
XCWA la vssa cparasitic c=2f
XCWB lb vssa cparasitic c=2f
XCWO out vssa cparasitic c=10f
XCWOB outb vssa cparasitic c=2f
.ends qcomp

* Quantizer
.subckt quantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb strobe strobeb t7 t6 t5 t4 t3 t2 t1 t0 vdda vssa

XLAD vrefp vrefn n1 n3 n5 n7 n9 n11 n13 n15 vssa qladder

XIN vinp vinn x1p x1n x2p x2n vcm bup bun bx1p bx1n bx2p bx2n p1 p1b p2 p2b vdda vssa qinputs

* Adder slices, p threshold from node 15-2k and n threshold from node 2k+1
* The top plates reset to VREFN, because it is a low-impedance bench pin at the 0.3 V the PMOS pair wants.
XS0 bup bun bx1p bx1n bx2p bx2n n15 n1 vcm vrefn vrefn tp0 tn0 p1 p1b p2 p2b p2e vdda vssa qslice
XS1 bup bun bx1p bx1n bx2p bx2n n13 n3 vcm vrefn vrefn tp1 tn1 p1 p1b p2 p2b p2e vdda vssa qslice
XS2 bup bun bx1p bx1n bx2p bx2n n11 n5 vcm vrefn vrefn tp2 tn2 p1 p1b p2 p2b p2e vdda vssa qslice
XS3 bup bun bx1p bx1n bx2p bx2n n9 n7 vcm vrefn vrefn tp3 tn3 p1 p1b p2 p2b p2e vdda vssa qslice
XS4 bup bun bx1p bx1n bx2p bx2n n7 n9 vcm vrefn vrefn tp4 tn4 p1 p1b p2 p2b p2e vdda vssa qslice
XS5 bup bun bx1p bx1n bx2p bx2n n5 n11 vcm vrefn vrefn tp5 tn5 p1 p1b p2 p2b p2e vdda vssa qslice
XS6 bup bun bx1p bx1n bx2p bx2n n3 n13 vcm vrefn vrefn tp6 tn6 p1 p1b p2 p2b p2e vdda vssa qslice
XS7 bup bun bx1p bx1n bx2p bx2n n1 n15 vcm vrefn vrefn tp7 tn7 p1 p1b p2 p2b p2e vdda vssa qslice

* Comparators
XK0 tp0 tn0 strobe p2eb t0 tb0 vdda vssa qcomp
XK1 tp1 tn1 strobe p2eb t1 tb1 vdda vssa qcomp
XK2 tp2 tn2 strobe p2eb t2 tb2 vdda vssa qcomp
XK3 tp3 tn3 strobe p2eb t3 tb3 vdda vssa qcomp
XK4 tp4 tn4 strobe p2eb t4 tb4 vdda vssa qcomp
XK5 tp5 tn5 strobe p2eb t5 tb5 vdda vssa qcomp
XK6 tp6 tn6 strobe p2eb t6 tb6 vdda vssa qcomp
XK7 tp7 tn7 strobe p2eb t7 tb7 vdda vssa qcomp

* Clock, input and output wire loads
XCWP1 p1 vssa cparasitic c=60f
XCWP1B p1b vssa cparasitic c=60f
XCWP2 p2 vssa cparasitic c=60f
XCWP2B p2b vssa cparasitic c=60f
XCWP2E p2e vssa cparasitic c=40f
XCWS strobe vssa cparasitic c=40f
XCWSB strobeb vssa cparasitic c=10f
XCWP2EB p2eb vssa cparasitic c=40f
XCWVP vinp vssa cparasitic c=30f
XCWVN vinn vssa cparasitic c=30f
XCWX1P x1p vssa cparasitic c=30f
XCWX1N x1n vssa cparasitic c=30f
XCWX2P x2p vssa cparasitic c=30f
XCWX2N x2n vssa cparasitic c=30f
XCWVCM vcm vssa cparasitic c=30f
XCWT0 t0 vssa cparasitic c=20f
XCWT1 t1 vssa cparasitic c=20f
XCWT2 t2 vssa cparasitic c=20f
XCWT3 t3 vssa cparasitic c=20f
XCWT4 t4 vssa cparasitic c=20f
XCWT5 t5 vssa cparasitic c=20f
XCWT6 t6 vssa cparasitic c=20f
XCWT7 t7 vssa cparasitic c=20f
.ends quantizer
