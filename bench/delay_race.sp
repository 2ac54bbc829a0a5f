delay line release race testbench
* run time 4.4 min at typ
.param dsel=1 ibias=0.8u gap=0
.include $ROOT/cells/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* power the cell alone from VDDL
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* make VBN and VBP with the bias diodes
ibn vbench vbn {ibias}
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 {ibias}
xdp vbp vbp vbench vbench sg13_lv_pmos w=2u l=1u ng=1

* drive the delay code
vdsel1 dsel1 0 {floor(dsel/2)*vddl}
vdsel0 dsel0 0 {(dsel-2*floor(dsel/2))*vddl}

* drive IN through an lv inverter with an event, a release of one gap and a second event
vsrc src 0 pwl(0 {vddl} 1n {vddl} 1.1n 0 10n 0 10.1n {vddl} {10.1n+gap+1f} {vddl} {10.2n+gap+1f} 0)
xdrn in src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrp in src vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1

xdut in dsel0 dsel1 vbn vbp out vddl 0 delay_line

* load OUT with four register clocks, one buffer and wire
xl1n q1 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p q1 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl2n q2 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p q2 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl3n q3 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3p q3 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xl4n q4 out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl4p q4 out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1
xlbuf evt out vbench 0 sg13g2_buf_1
cwire out 0 10f

.control
let min_low_ns = 100
let min_high_ns = 100
let runts = 0
let step = 0

while step le 50
  let gapvalue = step*20e-12
  alterparam gap = $&gapvalue
  reset
  tran 5p 22n

  * count crossings at three levels, a runt makes them differ
  let vh = v(vddl)[0]
  let n = length(v(out))
  let last = n - 1
  let prev = n - 2
  let b = v(out) gt 0.5*vh
  let c50 = mean(abs(b[1,last] - b[0,prev]))*(n - 1)
  let b = v(out) gt 0.2*vh
  let c20 = mean(abs(b[1,last] - b[0,prev]))*(n - 1)
  let b = v(out) gt 0.8*vh
  let c80 = mean(abs(b[1,last] - b[0,prev]))*(n - 1)

  * pulse widths between mid-level crossings, odd pulses high
  let low_ns = 100
  let high_ns = 100
  let k = 1
  meas tran tprev when v(out)={vddl/2} cross=1
  while k lt c50
    let kn = k + 1
    meas tran tnext when v(out)={vddl/2} cross=$&kn
    let width = (tnext - tprev)*1e9
    if k % 2
      let high_ns = (high_ns lt width)*high_ns + (high_ns ge width)*width
    else
      let low_ns = (low_ns lt width)*low_ns + (low_ns ge width)*width
    end
    let tprev = tnext
    let k = k + 1
  end
  let runt = (c20 ne c50) or (c80 ne c50)
  let gap_ns = gapvalue*1e9
  echo "gap $&gap_ns ns: crossings $&c50, low $&low_ns ns, high $&high_ns ns, runt $&runt"

  setplot const
  let runts = runts + tran1.runt
  let min_low_ns = (min_low_ns lt tran1.low_ns)*min_low_ns + (min_low_ns ge tran1.low_ns)*tran1.low_ns
  let min_high_ns = (min_high_ns lt tran1.high_ns)*min_high_ns + (min_high_ns ge tran1.high_ns)*tran1.high_ns
  destroy tran1
  let step = step + 1
end

print min_low_ns min_high_ns runts
.endc
.end
