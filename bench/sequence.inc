* column event sequence
* An unscored pixel-15 event at {prime} primes the column, then each pixel fires once from {first} on,
* {spacing} apart, in the order 0, 15, 1, 14, 2, 13, ... The including deck sets spacing.
.param first=150n prime=50n edge=50p width=200p

vtrigger0 t0 0 pwl(0 0 {first+0*spacing} 0 {first+0*spacing+edge} 1 {first+0*spacing+edge+width} 1 {first+0*spacing+2*edge+width} 0)
vtrigger1 t1 0 pwl(0 0 {first+2*spacing} 0 {first+2*spacing+edge} 1 {first+2*spacing+edge+width} 1 {first+2*spacing+2*edge+width} 0)
vtrigger2 t2 0 pwl(0 0 {first+4*spacing} 0 {first+4*spacing+edge} 1 {first+4*spacing+edge+width} 1 {first+4*spacing+2*edge+width} 0)
vtrigger3 t3 0 pwl(0 0 {first+6*spacing} 0 {first+6*spacing+edge} 1 {first+6*spacing+edge+width} 1 {first+6*spacing+2*edge+width} 0)
vtrigger4 t4 0 pwl(0 0 {first+8*spacing} 0 {first+8*spacing+edge} 1 {first+8*spacing+edge+width} 1 {first+8*spacing+2*edge+width} 0)
vtrigger5 t5 0 pwl(0 0 {first+10*spacing} 0 {first+10*spacing+edge} 1 {first+10*spacing+edge+width} 1 {first+10*spacing+2*edge+width} 0)
vtrigger6 t6 0 pwl(0 0 {first+12*spacing} 0 {first+12*spacing+edge} 1 {first+12*spacing+edge+width} 1 {first+12*spacing+2*edge+width} 0)
vtrigger7 t7 0 pwl(0 0 {first+14*spacing} 0 {first+14*spacing+edge} 1 {first+14*spacing+edge+width} 1 {first+14*spacing+2*edge+width} 0)
vtrigger8 t8 0 pwl(0 0 {first+15*spacing} 0 {first+15*spacing+edge} 1 {first+15*spacing+edge+width} 1 {first+15*spacing+2*edge+width} 0)
vtrigger9 t9 0 pwl(0 0 {first+13*spacing} 0 {first+13*spacing+edge} 1 {first+13*spacing+edge+width} 1 {first+13*spacing+2*edge+width} 0)
vtrigger10 t10 0 pwl(0 0 {first+11*spacing} 0 {first+11*spacing+edge} 1 {first+11*spacing+edge+width} 1 {first+11*spacing+2*edge+width} 0)
vtrigger11 t11 0 pwl(0 0 {first+9*spacing} 0 {first+9*spacing+edge} 1 {first+9*spacing+edge+width} 1 {first+9*spacing+2*edge+width} 0)
vtrigger12 t12 0 pwl(0 0 {first+7*spacing} 0 {first+7*spacing+edge} 1 {first+7*spacing+edge+width} 1 {first+7*spacing+2*edge+width} 0)
vtrigger13 t13 0 pwl(0 0 {first+5*spacing} 0 {first+5*spacing+edge} 1 {first+5*spacing+edge+width} 1 {first+5*spacing+2*edge+width} 0)
vtrigger14 t14 0 pwl(0 0 {first+3*spacing} 0 {first+3*spacing+edge} 1 {first+3*spacing+edge+width} 1 {first+3*spacing+2*edge+width} 0)
vtrigger15 t15 0 pwl(0 0 {prime} 0 {prime+edge} 1 {prime+edge+width} 1 {prime+2*edge+width} 0 {first+1*spacing} 0 {first+1*spacing+edge} 1 {first+1*spacing+edge+width} 1 {first+1*spacing+2*edge+width} 0)
