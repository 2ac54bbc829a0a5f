caecol 112-pixel bus low level with seven lines held

* supplies at the column's pins, without source resistance, so that VDDL reaches the pull-ups at its highest
* Supply nodes are named apart from the corner's parameters, because a node called vddl on the column line was
* read as the parameter and left the column end floating.
.param vddl_high=1.32
vsupply_h vddh_column 0 {vdd}
vsupply_l vddl_column 0 {vddl_high}

* delay code 01, static
vdsel0 dsel0_column 0 {vddl_high}
vdsel1 dsel1_column 0 0

* hold switches, one pixel at a time
vhold63 hold63 0 0
vhold95 hold95 0 0
vhold111 hold111 0 0

* cathodes held low through 1 kOhm while their switch is on
* The bench SPAD quenches itself, so it can't hold a pixel on. The level is static, so no SPAD is placed, and
* every other cathode is left to its quench PMOS.
bhold63 k63 0 i = v(hold63) * v(k63) / 1k
bhold95 k95 0 i = v(hold95) * v(k95) / 1k
bhold111 k111 0 i = v(hold111) * v(k111) / 1k

* column under test
xcolumn k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31
+ k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44 k45 k46 k47
+ k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60 k61 k62 k63
+ k64 k65 k66 k67 k68 k69 k70 k71 k72 k73 k74 k75 k76 k77 k78 k79
+ k80 k81 k82 k83 k84 k85 k86 k87 k88 k89 k90 k91 k92 k93 k94 k95
+ k96 k97 k98 k99 k100 k101 k102 k103 k104 k105 k106 k107 k108 k109 k110 k111
+ dsel0_column dsel1_column addr0 addr1 addr2 addr3 addr4 addr5 addr6 evt vddh_column vddl_column 0 column112

.include $ROOT/cells/column112.spice

.control
set num_threads=1
set low_level_v = 0

* hold pixel 63 alone and solve the settled column
alter vhold63 dc = 1
alter vhold95 dc = 0
alter vhold111 dc = 0
op

* find its highest held line
let worst = 0
set worst_line = none
foreach line nout a0 a1 a2 a3 a4 a5
  let level63_$line = v(xcolumn.$line)
  if level63_$line > worst
    let worst = level63_$line
    set worst_line = $line
  end
end
let pixel63_low_v = worst
let pixel63_vddl_ma = -i(vsupply_l) * 1e3
echo pixel 63: highest held line $worst_line
print pixel63_low_v pixel63_vddl_ma
if worst > $low_level_v
  set low_level_v = "$&worst"
end

* hold pixel 95 alone and solve the settled column
alter vhold63 dc = 0
alter vhold95 dc = 1
alter vhold111 dc = 0
op

* find its highest held line
let worst = 0
set worst_line = none
foreach line nout a0 a1 a2 a3 a4 a6
  let level95_$line = v(xcolumn.$line)
  if level95_$line > worst
    let worst = level95_$line
    set worst_line = $line
  end
end
let pixel95_low_v = worst
let pixel95_vddl_ma = -i(vsupply_l) * 1e3
echo pixel 95: highest held line $worst_line
print pixel95_low_v pixel95_vddl_ma
if worst > $low_level_v
  set low_level_v = "$&worst"
end

* hold pixel 111 alone and solve the settled column
alter vhold63 dc = 0
alter vhold95 dc = 0
alter vhold111 dc = 1
op

* find its highest held line
let worst = 0
set worst_line = none
foreach line nout a0 a1 a2 a3 a5 a6
  let level111_$line = v(xcolumn.$line)
  if level111_$line > worst
    let worst = level111_$line
    set worst_line = $line
  end
end
let pixel111_low_v = worst
let pixel111_vddl_ma = -i(vsupply_l) * 1e3
echo pixel 111: highest held line $worst_line
print pixel111_low_v pixel111_vddl_ma
if worst > $low_level_v
  set low_level_v = "$&worst"
end

* report the highest held line of all
* Each op starts a plot of its own, so the running highest is kept in a variable, not a vector.
echo low_level_v = $low_level_v
.endc

.end
