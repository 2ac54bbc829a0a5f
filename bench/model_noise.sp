caecol model parameters, cathode noise at the inverter trip
* Pixel 15's cathode is held at the inverter trip level by a noiseless feed while the other pixels rest,
* and .noise gives the noise density there. The bench divides the integrated noise by the recharge slew
* at the trip for a jitter estimate. ngspice devices are silent in transient, so this is an estimate.
.param trip=1.3

* KLU has no noise analysis, so this deck goes back to the Sparse solver
.option sparse
.include $ROOT/bench/spad.spice

* supplies through their source impedance
vsupply_h supply_h 0 {vdd}
rsupply_h supply_h vddh 10
vsupply_l supply_l 0 {vddl}
rsupply_l supply_l vddl 10

* anode bias for 3.0 V excess at every supply
vanode anode 0 {vdd-13.0}

* detectors at rest
xspad0 k0 anode 0 spad
xspad1 k1 anode 0 spad
xspad2 k2 anode 0 spad
xspad3 k3 anode 0 spad
xspad4 k4 anode 0 spad
xspad5 k5 anode 0 spad
xspad6 k6 anode 0 spad
xspad7 k7 anode 0 spad
xspad8 k8 anode 0 spad
xspad9 k9 anode 0 spad
xspad10 k10 anode 0 spad
xspad11 k11 anode 0 spad
xspad12 k12 anode 0 spad
xspad13 k13 anode 0 spad
xspad14 k14 anode 0 spad
xspad15 k15 anode 0 spad

* array and bias
xpixels k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vq nout a0 a1 a2 a3 vddh vddl 0 pixel_array
xbias vq vbn vbp vddh vddl 0 bias
xreceive_nout nout event vddl 0 schmitt

* hold the cathode at the trip
* A sink equal to the quench current carries the DC, and a noiseless 1 MOhm feed only fixes the level. Its
* corner lies near 3 MHz, below the band that is integrated, so the quench PMOS noise reaches the cathode
* capacitance there as it does during a recharge.
vtrip trip_source 0 {trip}
rfeed k15 trip_source 1 noisy=0
ifeed k15 0 dc 0 ac 1

.nodeset v(k15)={trip} v(xbias.n1)=0.6 v(xbias.p1)={vdd-0.9} v(vq)={vdd-0.9} v(xbias.rt)=0.07

.control
set wr_singlescale
set wr_vecnames

* find the quench current at the trip, then move it to the sink
op
let quench_ua = i(vtrip)*1e6
print quench_ua
let sink = i(vtrip)
alter ifeed dc = $&sink
alter rfeed = 1e6
op
let cathode_v = v(k15)
print cathode_v

* noise density at the cathode
noise v(k15) ifeed dec 20 1meg 100g
setplot previous
wrdata noise.dat onoise_spectrum
.endc
