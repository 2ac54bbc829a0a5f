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
.ends schmitt
