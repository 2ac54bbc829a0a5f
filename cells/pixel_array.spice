* caecol pixel array
.subckt pixel_array K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 VQ NOUT A0 A1 A2 A3 VDDH VDDL VSS

.subckt pixel K GATE VQ VDDH VSS

* quench and recharge, 15:1 mirror of the 1 uA VQ reference (w=1u l=1u)
xquench K VQ VDDH VDDH sg13_hv_pmos w=15u l=1u ng=3

* front-end inverter, trip near 0.4 VDDH for early bus release
* nmos/pmos strength ratio sets the trip, about 0.40 VDDH from 3.0 to 3.6 V at tt
xinverter_p GATE K VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xinverter_n GATE K VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
.ends pixel

* pixels and their bus drivers
* The event driver pulls the 20 kOhm line under 0.1 V with margin. An address driver is placed
* for each set bit of the pixel's address, the same size.
xpixel0 K0 GATE0 VQ VDDH VSS pixel
xoutput0 NOUT GATE0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel1 K1 GATE1 VQ VDDH VSS pixel
xoutput1 NOUT GATE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress1_0 A0 GATE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel2 K2 GATE2 VQ VDDH VSS pixel
xoutput2 NOUT GATE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress2_1 A1 GATE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel3 K3 GATE3 VQ VDDH VSS pixel
xoutput3 NOUT GATE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress3_0 A0 GATE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress3_1 A1 GATE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel4 K4 GATE4 VQ VDDH VSS pixel
xoutput4 NOUT GATE4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress4_2 A2 GATE4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel5 K5 GATE5 VQ VDDH VSS pixel
xoutput5 NOUT GATE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress5_0 A0 GATE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress5_2 A2 GATE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel6 K6 GATE6 VQ VDDH VSS pixel
xoutput6 NOUT GATE6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress6_1 A1 GATE6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress6_2 A2 GATE6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel7 K7 GATE7 VQ VDDH VSS pixel
xoutput7 NOUT GATE7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress7_0 A0 GATE7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress7_1 A1 GATE7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress7_2 A2 GATE7 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel8 K8 GATE8 VQ VDDH VSS pixel
xoutput8 NOUT GATE8 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress8_3 A3 GATE8 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel9 K9 GATE9 VQ VDDH VSS pixel
xoutput9 NOUT GATE9 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress9_0 A0 GATE9 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress9_3 A3 GATE9 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel10 K10 GATE10 VQ VDDH VSS pixel
xoutput10 NOUT GATE10 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress10_1 A1 GATE10 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress10_3 A3 GATE10 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel11 K11 GATE11 VQ VDDH VSS pixel
xoutput11 NOUT GATE11 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress11_0 A0 GATE11 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress11_1 A1 GATE11 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress11_3 A3 GATE11 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel12 K12 GATE12 VQ VDDH VSS pixel
xoutput12 NOUT GATE12 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress12_2 A2 GATE12 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress12_3 A3 GATE12 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel13 K13 GATE13 VQ VDDH VSS pixel
xoutput13 NOUT GATE13 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress13_0 A0 GATE13 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress13_2 A2 GATE13 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress13_3 A3 GATE13 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel14 K14 GATE14 VQ VDDH VSS pixel
xoutput14 NOUT GATE14 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress14_1 A1 GATE14 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress14_2 A2 GATE14 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress14_3 A3 GATE14 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpixel15 K15 GATE15 VQ VDDH VSS pixel
xoutput15 NOUT GATE15 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress15_0 A0 GATE15 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress15_1 A1 GATE15 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress15_2 A2 GATE15 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xaddress15_3 A3 GATE15 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* pull-ups to VDDL, 20 kOhm rppd, release constant under 2 ns at 90 fF
* One straight leg each, laid along the column. Two legs in series left a joint with no capacitance but the
* resistor model's own, and ngspice stopped on it as the lines switched.
xpullup_nout VDDL NOUT VSS rppd w=0.5u l=37.8u
xpullup_a0 VDDL A0 VSS rppd w=0.5u l=37.8u
xpullup_a1 VDDL A1 VSS rppd w=0.5u l=37.8u
xpullup_a2 VDDL A2 VSS rppd w=0.5u l=37.8u
xpullup_a3 VDDL A3 VSS rppd w=0.5u l=37.8u
.ends pixel_array
