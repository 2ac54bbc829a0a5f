* current-starved delay line
.subckt delay_line IN DSEL0 DSEL1 VBN VBP OUT VDDL VSS

* latch a reset on IN low
* The latch decides a partial dip on IN either way, and a reset once taken is held until the
* delayed copy of reset is high, so every stage and the select path are cleared before the
* output latch can be set again.
* While hold is high a low IN can't take the reset, so OUT stays high for the timer below. A second event
* that comes before the timer ends merges into the first.
* wider devices on the IN side speed up the reset edge
xmln1 resetlatch IN latchmid1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmlh1 resetlatch hold latchmid1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmln2 latchmid1 resetlatchn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 3u in series, twice the IN device, so the reset edge loses only about 30 ps
xmlh2 resetpull hold VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1
xmlp1 resetlatch IN resetpull VDDL sg13_lv_pmos w=1.5u l=0.13u ng=1
xmlp2 resetlatch resetlatchn VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmln3 resetlatchn release latchmid2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmln4 latchmid2 resetlatch VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlp3 resetlatchn release VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlp4 resetlatchn resetlatch VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1

* release the reset once IN is high and reset has lasted one stretch delay
* minimum size, its delay is part of the trimmed code 00 delay
xmqn1 release IN releasemid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqn2 releasemid delayed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqp1 release IN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqp2 release delayed VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffer the reset for the stages and the output latch
xmen run resetlatch VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmep run resetlatch VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1
* 3u and 6u drive the even stage resets and the output latch
xmrn reset run VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmrp reset run VDDL VDDL sg13_lv_pmos w=6u l=0.13u ng=2

* delay reset by four small inverters for the stretch
xmsn1 stretch1 reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsp1 stretch1 reset VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsn2 stretch2 stretch1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsp2 stretch2 stretch1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsn3 stretch3 stretch2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsp3 stretch3 stretch2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsn4 delayed stretch3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsp4 delayed stretch3 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1

* decouple the bias lines
* About 0.5 pF each keeps the switching stages from kicking VBN and VBP, which sit in weak inversion.
xmdbn VSS VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=1
xmdbp VDDL VBP VDDL VDDL sg13_lv_pmos w=10u l=4u ng=1

* stage 1, starved fall
* starving devices mirror the bias diodes 5 to 1 (4 to 6 uA at typ)
xm1s foot1 VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1
xm1n stage1 run foot1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p stage1 run VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* timing gate cap, trimmed on the extracted cell for 1.34 ns at code 00 at typ
* The stage caps are trimmed on the extracted cell, so this schematic alone, without the cell's wiring, runs
* up to 0.25 ns fast (code 11). bench/delay_codes.sp at typ gives 1.34, 1.94, 2.59 and 2.85 ns for codes 00 to
* 11 on the extracted cell, and 1.20, 1.78, 2.37 and 2.61 ns on this schematic.
xm1c VSS stage1 VSS VSS sg13_lv_nmos w=1u l=0.48u ng=1

* stage 2, starved rise
* Every starved stage is driven by a sharp edge from a tap inverter. A starved stage fed from the slow
* ramp of the one before fought its unstarved device until the ramp was nearly complete, and at fast_cold
* that doubled the step.
xm2s foot2 VBP VDDL VDDL sg13_lv_pmos w=10u l=1u ng=1
xm2p stage2 tap0 foot2 VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xm2n stage2 tap0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2r stage2 reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* timing gate cap, trimmed for a 0.6 ns step at typ
xm2c VDDL stage2 VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1

* stage 3, starved rise
xm3s foot3 VBP VDDL VDDL sg13_lv_pmos w=10u l=1u ng=1
xm3p stage3 tap1 foot3 VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xm3n stage3 tap1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm3r stage3 reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* timing gate cap, trimmed on the extracted cell for a 0.66 ns step at typ
xm3c VDDL stage3 VDDL VDDL sg13_lv_pmos w=1u l=0.67u ng=1

* stage 4, starved rise
xm4s foot4 VBP VDDL VDDL sg13_lv_pmos w=10u l=1u ng=1
xm4p stage4 tap2 foot4 VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xm4n stage4 tap2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4r stage4 reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* timing gate cap, smaller, trimmed on the extracted cell for a 0.28 ns last step at typ
* Code 11 ends 2.8 ns after the event at typ. With a 0.6 ns step EVT stayed high for only 1.47 ns after an
* interrupted release at ff, bcs, 0 C and 3.6 V, where the bias current is high and the bus hold shortest.
xm4c VDDL stage4 VDDL VDDL sg13_lv_pmos w=1u l=0.4u ng=1

* tap inverters, each also the sharp input of the next stage
* small first inverters keep the load on the timing node of stage 1 low
xmb1n buffer1 stage1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmb1p buffer1 stage1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmb1m tap0 buffer1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb1q tap0 buffer1 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* Strong nmos and weak pmos put the trip of taps 1 to 3 near the nmos threshold, not VDDL/2, so the
* starved rise to it does not lengthen with VDDL and shortens at ff. This keeps code 11 at fast_cold,
* where the bus hold is shortest, within about 10% of typ.
xmb2n tap1 stage2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmb2p tap1 stage2 VDDL VDDL sg13_lv_pmos w=0.4u l=0.13u ng=1
xmb3n tap2 stage3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmb3p tap2 stage3 VDDL VDDL sg13_lv_pmos w=0.4u l=0.13u ng=1
xmb4n tap3 stage4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmb4p tap3 stage4 VDDL VDDL sg13_lv_pmos w=0.4u l=0.13u ng=1

* invert the select pins
xmd0n dsel0n DSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd0p dsel0n DSEL0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd1n dsel1n DSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd1p dsel1n DSEL1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1

* pick a tap of each pair with DSEL0
xmg0n tap0 dsel0n early VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg0p tap0 DSEL0 early VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmg1n tap1 DSEL0 early VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg1p tap1 dsel0n early VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmg2n tap2 dsel0n late VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg2p tap2 DSEL0 late VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmg3n tap3 DSEL0 late VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg3p tap3 dsel0n late VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* pick the pair with DSEL1
xmg4n early dsel1n select VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg4p early DSEL1 select VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmg5n late DSEL1 select VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmg5p late dsel1n select VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* latch the output, set by select low, cleared by reset
* Feedback from outn keeps OUT high once set, so a slow select edge still gives one clean edge.
* 4u pull-up and 3u pull-down drive the register clocks and about 25 fF
xmop1 outmid reset VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2
xmop2 OUT select outmid VDDL sg13_lv_pmos w=4u l=0.13u ng=2
xmop3 OUT outn outmid VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmon1 OUT reset VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmon2 OUT select holdmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmon3 holdmid outn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfn outn OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp outn OUT VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1

* start the timer as select sets the output latch
* Take the timer and the hold from select, not OUT. Started from OUT, the hold came 0.1 ns too late at typ,
* and an IN that fell right after OUT rose still took the reset.
* The starving device sits on the timer side of its switch, so the charge on the node between them can't
* jump the timer towards its trip.
xmtp timersource select VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* mirrors VBP 5 to 1, two fingers halve its drain on the timer node
xmts timer VBP timersource VDDL sg13_lv_pmos w=10u l=1u ng=2
* clear the timer at once as select returns
xmtn timer select VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* timing gate cap, trimmed for an EVT high time of 2.2 ns at typ
* The drain of the starving device and the hold gate make most of the node's capacitance.
xmtc VDDL timer VDDL VDDL sg13_lv_pmos w=0.5u l=0.4u ng=1

* hold while select is low and the timer runs
* Strong nmos and weak pmos on the timer input put its trip near the nmos threshold, as in the taps.
xmhp1 holdpull select VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xmhp2 hold timer holdpull VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
xmhn1 hold select VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmhn2 hold timer VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends delay_line
