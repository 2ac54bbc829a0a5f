caecol bias under its real loads
* run time about 0.04 min at typ

.include $ROOT/cells/bias.spice

* supplies with source resistance
vhsrc hsrc 0 pwl(0 0 1u {vdd})
rhsrc hsrc vddh 2
vlsrc lsrc 0 pwl(0 0 1u {vddl})
rlsrc lsrc vddl 2

* bias with its own supply sensors
vih vddh vddh_bias 0
vil vddl vddl_bias 0
xbias vq vbn vbp vddh_bias vddl_bias 0 bias

* quench pmos gates on VQ
xq1 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq2 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq3 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq4 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq5 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq6 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq7 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq8 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq9 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq10 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq11 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq12 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq13 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq14 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq15 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
xq16 vddh vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1

* delay line starving gates on VBN and VBP
xsn1 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn2 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn3 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn4 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn5 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn6 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn7 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn8 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn9 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn10 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn11 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsn12 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsp1 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp2 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp3 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp4 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp5 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp6 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp7 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp8 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp9 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp10 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp11 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
xsp12 vddl vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1

* column replicas, drains held by bench sources
xrecharge vrec vq vddh vddh sg13_hv_pmos w=15u l=1u ng=1
vrec vrec 0 {vdd-1.5}
xstarven vsn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
vsn vsn 0 {vddl/2}
xstarvep vsp vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1
vsp vsp 0 {vddl/2}

.control
set num_threads=1
tran 10n 40u 0 100n

* average the settled window
meas tran ih avg i(vih) from=30u to=40u
meas tran il avg i(vil) from=30u to=40u
meas tran irec avg i(vrec) from=30u to=40u
meas tran isn avg i(vsn) from=30u to=40u
meas tran isp avg i(vsp) from=30u to=40u
meas tran vq_avg avg v(vq) from=30u to=40u
meas tran vbn_avg avg v(vbn) from=30u to=40u
meas tran vbp_avg avg v(vbp) from=30u to=40u

* report figures
let total_ua = (ih + il) * 1e6
let recharge_ua = irec * 1e6
let starve_n_ua = -isn * 1e6
let starve_p_ua = isp * 1e6
let vq = vq_avg
let vbn = vbn_avg
let vbp = vbp_avg
print total_ua recharge_ua starve_n_ua starve_p_ua vq vbn vbp
.endc

.end
