caecol bias start-up from rest and on supply ramps
* run time about 0.05 min at typ, for every ramp_us since the step scales with the run

.include $ROOT/cells/bias.spice

.param ramp_us=0 lv_first=1

* supply timing, constant supplies when ramp_us is 0
.param ramped = {ramp_us > 0 ? 1 : 0}
.param hv_initial = {ramped ? 0 : vdd}
.param lv_initial = {ramped ? 0 : vddl}
.param hv_start = {lv_first*ramped*2u+1p}
.param hv_end = {hv_start + (ramped ? ramp_us * 1u : 1n)}
.param lv_start = {ramped && !lv_first ? hv_end + 1u : 1p}
.param lv_end = {lv_start + 1u}
.param t_stop = {max(hv_end, lv_end) + 30u}

* supplies with source resistance
vhsrc hsrc 0 pwl(0 {hv_initial} {hv_start} {hv_initial} {hv_end} {vdd})
rhsrc hsrc vddh 2
vlsrc lsrc 0 pwl(0 {lv_initial} {lv_start} {lv_initial} {lv_end} {vddl})
rlsrc lsrc vddl 2

xbias vq vbn vbp vddh vddl 0 bias

* real gate loads, lumped
xq1 vddh vq vddh vddh sg13_hv_pmos w=240u l=1u ng=16
xsn1 0 vbn 0 0 sg13_lv_nmos w=12u l=1u ng=12
xsp1 vddl vbp vddl vddl sg13_lv_pmos w=24u l=1u ng=12

* core nodes at their off levels
* The operating point is solved with these held and uic is left out, because uic would start the internal bulk and
* drain nodes of every PSP device at 0 V and kick the core with a femtosecond glitch.
.ic v(xbias.n1)=0 v(xbias.rt)=0 v(xbias.p1)={hv_initial} v(vq)={hv_initial} v(vbn)=0 v(vbp)={lv_initial}

.tran {t_stop / 20000} {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* take the core current from the drop on the core resistor at its typical 91.5 kOhm
let core_ua = v(xbias.rt) / 91.5e3 * 1e6
wrdata startup.dat v(vddh) v(vddl) core_ua v(vq) v(vbn) v(vbp)
.endc

.end
