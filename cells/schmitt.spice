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

* stack node capacitance, about 3 fF each
* LOW and HIGH carry only junctions of about 2 fC swing, so the snap could run away inside one
* time step and the solver stopped there. Gate area on each slows the snap to a few steps and leaves
* the thresholds where they were. The pmos sits in inversion over the swing of LOW, the nmos over HIGH.
xcap_low VDDL LOW VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u ng=1
xcap_high VSS HIGH VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends schmitt
