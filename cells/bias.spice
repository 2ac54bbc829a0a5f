* caecol beta-multiplier bias
.subckt bias VQ VBN VBP VDDH VDDL VSS

* core nmos pair, ratio 8, wide and long so both sit in weak inversion for a PTAT current set by n*Vt*ln(8)/R
xn1 n1 n1 VSS VSS sg13_hv_nmos w=8u l=2u ng=4
xn2 p1 n1 rt VSS sg13_hv_nmos w=64u l=2u ng=32

* core resistor, 91.5 kOhm at typ
* One straight leg, since a joint between rppd legs has no capacitance but the model's own and stalls the solver.
xr1 rt VSS VSS rppd w=0.5u l=180u

* core pmos mirror, long for matching at low current
xp1 p1 p1 VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1
xp2 n1 p1 VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1

* VQ branch, fingers 9/8 the width of xn1 since the drain sits near VDDH - 0.9 V and channel-length modulation adds the rest of the 5/4
xnq VQ n1 VSS VSS sg13_hv_nmos w=9u l=2u ng=4
xpq VQ VQ VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1

* VQ decoupling to VDDH, about 0.6 pF
xcq VQ VDDH cap_cmim w=20u l=20u

* VBN diode fed from VDDH
xpn VBN p1 VDDH VDDH sg13_hv_pmos w=2u l=2u ng=1
xbn VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* VBP diode pulled by a copy of xn1, whose drain sits at a similar voltage
xnp VBP n1 VSS VSS sg13_hv_nmos w=8u l=2u ng=4
xbp VBP VBP VDDL VDDL sg13_lv_pmos w=2u l=1u ng=1

* start-up injector, on while n1 sits at zero and VBP floats near VDDL, and at Vgs near 0 once the core runs
xstart p1 VBP n1 VSS sg13_hv_nmos w=2u l=0.5u ng=1

.ends bias
