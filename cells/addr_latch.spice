* caecol address register
.subckt addr_latch D CLK Q VDDL VSS

* local clock inverters
* small so the shared delay line sees about 2 fF per register
* nmos wider than pmos lowers the trip point, so a slow CLK rise closes the master early
xclkb_n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclkb_p clkb CLK VDDL VDDL sg13_lv_pmos w=0.4u l=0.13u ng=1
* drives four transmission gates, fanout about 3
xclkp_n clkp clkb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
xclkp_p clkp clkb VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u ng=1

* input inverter
* delays D by one gate so the late close of the master on a slow CLK edge cannot capture new data
xdn_n dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn_p dn D VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* master latch, open while CLK is low
* input gate sized for a fast settle of the master loop
xmaster_n dn clkb m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmaster_p dn clkp m1 VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
* drives the slave gate and the output inverter
xm2_n m2 m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2_p m2 m1 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* keeper, minimum size
xmf_n mf m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmf_p mf m2 VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1
xmfb_n mf clkp m1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmfb_p mf clkb m1 VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave latch, open while CLK is high
xslave_n m2 clkp s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xslave_p m2 clkb s1 VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
* drives the keeper and the output inverter
xs2_n s2 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
xs2_p s2 s1 VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u ng=1
* keeper, minimum size
xsf_n sf s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsf_p sf s2 VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1
xsfb_n sf clkb s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsfb_p sf clkp s1 VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1

* output buffer
* sized for a buffer input plus about 10 fF of column wire
xq_n Q s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xq_p Q s2 VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends addr_latch
