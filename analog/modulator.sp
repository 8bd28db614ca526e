* firsigma modulator top: analog blocks, scrambler in d_cosim, wire loads between blocks

.subckt firsigma vinp vinn vrefp vrefn vcm ibias clk rst_n
+ t7 t6 t5 t4 t3 t2 t1 t0 x1p x1n x2p x2n vdda vssa vddd vssd

xbias ibias ib1 ib2 vcmi vdda vssa bias

xclockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe strobeb clkl vdda vssa clockgen

xint1 vinp vinn vrefp vrefn vcm vcmi x1p x1n sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 rst_n vdda vssa int1

xint2 x1p x1n vcm vcmi x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 rst_n vdda vssa int2

xquantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb
+ strobe strobeb t7 t6 t5 t4 t3 t2 t1 t0 vdda vssa quantizer

* routes between blocks, about 0.2 fF/um
xwire_x1p x1p vssa cparasitic c=30f
xwire_x1n x1n vssa cparasitic c=30f
xwire_x2p x2p vssa cparasitic c=20f
xwire_x2n x2n vssa cparasitic c=20f
xwire_vinp vinp vssa cparasitic c=40f
xwire_vinn vinn vssa cparasitic c=40f
xwire_vcmi vcmi vssa cparasitic c=40f
xwire_t7 t7 vssa cparasitic c=10f
xwire_t6 t6 vssa cparasitic c=10f
xwire_t5 t5 vssa cparasitic c=10f
xwire_t4 t4 vssa cparasitic c=10f
xwire_t3 t3 vssa cparasitic c=10f
xwire_t2 t2 vssa cparasitic c=10f
xwire_t1 t1 vssa cparasitic c=10f
xwire_t0 t0 vssa cparasitic c=10f
xwire_sel7 sel7 vssa cparasitic c=15f
xwire_sel6 sel6 vssa cparasitic c=15f
xwire_sel5 sel5 vssa cparasitic c=15f
xwire_sel4 sel4 vssa cparasitic c=15f
xwire_sel3 sel3 vssa cparasitic c=15f
xwire_sel2 sel2 vssa cparasitic c=15f
xwire_sel1 sel1 vssa cparasitic c=15f
xwire_sel0 sel0 vssa cparasitic c=15f

* scrambler
* The logic registers the thermometer code on clkl's falling edge, so SEL changes once a clock.
* logic_delay stands for the routed clock-to-select path of the bench's corner; with the bridges'
* 0.1 ns in and 0.2 ns edges out it must place SEL within 5 ns of the latest decision.
* The input bridge switches at the logic supply's own thresholds.
atologic [clkl rst_n t7 t6 t5 t4 t3 t2 t1 t0] [clk_d rst_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] to_logic
ascrambler [clk_d rst_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] scrambler_core
atoanalog [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] to_analog

.model to_logic adc_bridge in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=0.1n fall_delay=0.1n
.model scrambler_core d_cosim simulation="./scrambler_cosim.so" delay={logic_delay}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

.ends firsigma
