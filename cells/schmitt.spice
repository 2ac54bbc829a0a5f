* caecol bus receiver
.subckt schmitt IN OUT VDDL VSS

* pull-down stack
xlow_outer LOW IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xlow_inner OUT IN LOW VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pull-up stack
xhigh_outer HIGH IN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
xhigh_inner OUT IN HIGH VDDL sg13_lv_pmos w=2u l=0.13u ng=1

* hysteresis feedback, about a quarter of VDDL wide
xfeedback_n VDDL OUT LOW VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfeedback_p VSS OUT HIGH VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* stack node capacitance, about 20 fF each
* LOW and HIGH carried only junctions of about 2 fC, far under ngspice's default chgtol of 10 fC, so the
* step control never judged them and the snap could run away inside one step. With gate area of its own
* each node holds about 10 fC or more over most of its swing, and the receiver is only about 15 ps slower.
* The pmos sits in inversion over the swing of LOW, the nmos over HIGH.
xcap_low VDDL LOW VDDL VDDL sg13_lv_pmos w=1.5u l=1u ng=1
xcap_high VSS HIGH VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1
.ends schmitt
