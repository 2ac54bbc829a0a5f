caecol pixel dead time in the array
* Pixel 15 fires once with every bus line pulled up and loaded by its receiver. About 3 s at typ.
.include $ROOT/bench/spad.spice
.include $ROOT/cells/schmitt.spice

* supplies through their source impedance
vsupply_h supply_h 0 {vdd}
rsupply_h supply_h vddh 10
vsupply_l supply_l 0 {vddl}
rsupply_l supply_l vddl 10

* anode bias for 3.0 V excess at every supply
vanode anode 0 {vdd-13.0}

* VQ reference, a copy of the bias VQ branch with its 1 uA sink and decoupling
* The sink is 1 uA at every corner, so this figure leaves out the spread of the bias, which the column benches carry.
xpq vq vq vddh vddh sg13_hv_pmos w=1u l=1u ng=1
iq vq 0 1u
xcq vq vddh cap_cmim w=20u l=20u

* detectors, only pixel 15 triggered
vtrigger t15 0 pwl(0 0 20n 0 20.05n 1 20.25n 1 20.3n 0)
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
xspad15 k15 anode t15 spad

* array under test
xdut k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 vq nout a0 a1 a2 a3 vddh vddl 0 pixel_array

* bus receivers
xreceive_nout nout event vddl 0 schmitt
xreceive_a0 a0 bit0 vddl 0 schmitt
xreceive_a1 a1 bit1 vddl 0 schmitt
xreceive_a2 a2 bit2 vddl 0 schmitt
xreceive_a3 a3 bit3 vddl 0 schmitt

.tran 10p 70n 0 100p
.save v(k15) v(t15) v(nout)

* trigger to cathode back at VDDH - 0.3 V
.meas tran trigger when v(t15)=0.5 rise=1
.meas tran back when v(k15)='vdd-0.3' rise=1 td=20n
.meas tran dead_time_ns param='(back-trigger)*1e9'
.meas tran cathode_low min v(k15) from=20n to=30n
.meas tran bus_low min v(nout) from=20n to=30n

.end
