* caecol column
.include pixel_array.spice
.include schmitt.spice
.include delay_line.spice
.include addr_latch.spice
.include bias.spice

.subckt column K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 DSEL0 DSEL1 ADDR0 ADDR1 ADDR2 ADDR3 EVT VDDH VDDL VSS

* pixels and wired bus
xpixels K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 VQ NOUT A0 A1 A2 A3 VDDH VDDL VSS pixel_array

* receivers, inverting, so a set bit reads high
xreceive_nout NOUT EVENT VDDL VSS schmitt
xreceive_a0 A0 BIT0 VDDL VSS schmitt
xreceive_a1 A1 BIT1 VDDL VSS schmitt
xreceive_a2 A2 BIT2 VDDL VSS schmitt
xreceive_a3 A3 BIT3 VDDL VSS schmitt

* estimated wire loads, receivers to the delay line and registers
cwire_event EVENT VSS 5f
cwire_bit0 BIT0 VSS 5f
cwire_bit1 BIT1 VSS 5f
cwire_bit2 BIT2 VSS 5f
cwire_bit3 BIT3 VSS 5f

* latch clock, also the event strobe
xdelay EVENT DSEL0 DSEL1 VBN VBP EVT VDDL VSS delay_line

* address registers
xlatch0 BIT0 EVT ADDR0 VDDL VSS addr_latch
xlatch1 BIT1 EVT ADDR1 VDDL VSS addr_latch
xlatch2 BIT2 EVT ADDR2 VDDL VSS addr_latch
xlatch3 BIT3 EVT ADDR3 VDDL VSS addr_latch

* bias
xbias VQ VBN VBP VDDH VDDL VSS bias
.ends column
