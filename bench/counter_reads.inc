* counter reads, written by bench/make_counter_reads.py
* RD_SEL steps through every address in Gray code, one read_slot each, read_delay after reset and after each event.
vrd_sel0 rd_sel0 0 pwl(
+ 0 0
+ {reset_release+read_delay+1*read_slot} 0
+ {reset_release+read_delay+1*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+3*read_slot} {vddl}
+ {reset_release+read_delay+3*read_slot+read_edge} 0
+ {reset_release+read_delay+5*read_slot} 0
+ {reset_release+read_delay+5*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+7*read_slot} {vddl}
+ {reset_release+read_delay+7*read_slot+read_edge} 0
+ {reset_release+read_delay+9*read_slot} 0
+ {reset_release+read_delay+9*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+11*read_slot} {vddl}
+ {reset_release+read_delay+11*read_slot+read_edge} 0
+ {reset_release+read_delay+13*read_slot} 0
+ {reset_release+read_delay+13*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+15*read_slot} {vddl}
+ {reset_release+read_delay+15*read_slot+read_edge} 0
+ {prime+read_delay+1*read_slot} 0
+ {prime+read_delay+1*read_slot+read_edge} {vddl}
+ {prime+read_delay+3*read_slot} {vddl}
+ {prime+read_delay+3*read_slot+read_edge} 0
+ {prime+read_delay+5*read_slot} 0
+ {prime+read_delay+5*read_slot+read_edge} {vddl}
+ {prime+read_delay+7*read_slot} {vddl}
+ {prime+read_delay+7*read_slot+read_edge} 0
+ {prime+read_delay+9*read_slot} 0
+ {prime+read_delay+9*read_slot+read_edge} {vddl}
+ {prime+read_delay+11*read_slot} {vddl}
+ {prime+read_delay+11*read_slot+read_edge} 0
+ {prime+read_delay+13*read_slot} 0
+ {prime+read_delay+13*read_slot+read_edge} {vddl}
+ {prime+read_delay+15*read_slot} {vddl}
+ {prime+read_delay+15*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+1*read_slot} 0
+ {first+0*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+3*read_slot} {vddl}
+ {first+0*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+5*read_slot} 0
+ {first+0*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+7*read_slot} {vddl}
+ {first+0*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+9*read_slot} 0
+ {first+0*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+11*read_slot} {vddl}
+ {first+0*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+13*read_slot} 0
+ {first+0*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+15*read_slot} {vddl}
+ {first+0*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+1*read_slot} 0
+ {first+1*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+3*read_slot} {vddl}
+ {first+1*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+5*read_slot} 0
+ {first+1*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+7*read_slot} {vddl}
+ {first+1*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+9*read_slot} 0
+ {first+1*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+11*read_slot} {vddl}
+ {first+1*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+13*read_slot} 0
+ {first+1*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+15*read_slot} {vddl}
+ {first+1*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+1*read_slot} 0
+ {first+2*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+3*read_slot} {vddl}
+ {first+2*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+5*read_slot} 0
+ {first+2*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+7*read_slot} {vddl}
+ {first+2*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+9*read_slot} 0
+ {first+2*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+11*read_slot} {vddl}
+ {first+2*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+13*read_slot} 0
+ {first+2*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+15*read_slot} {vddl}
+ {first+2*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+1*read_slot} 0
+ {first+3*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+3*read_slot} {vddl}
+ {first+3*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+5*read_slot} 0
+ {first+3*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+7*read_slot} {vddl}
+ {first+3*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+9*read_slot} 0
+ {first+3*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+11*read_slot} {vddl}
+ {first+3*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+13*read_slot} 0
+ {first+3*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+15*read_slot} {vddl}
+ {first+3*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+1*read_slot} 0
+ {first+4*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+3*read_slot} {vddl}
+ {first+4*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+5*read_slot} 0
+ {first+4*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+7*read_slot} {vddl}
+ {first+4*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+9*read_slot} 0
+ {first+4*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+11*read_slot} {vddl}
+ {first+4*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+13*read_slot} 0
+ {first+4*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+15*read_slot} {vddl}
+ {first+4*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+1*read_slot} 0
+ {first+5*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+3*read_slot} {vddl}
+ {first+5*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+5*read_slot} 0
+ {first+5*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+7*read_slot} {vddl}
+ {first+5*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+9*read_slot} 0
+ {first+5*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+11*read_slot} {vddl}
+ {first+5*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+13*read_slot} 0
+ {first+5*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+15*read_slot} {vddl}
+ {first+5*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+1*read_slot} 0
+ {first+6*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+3*read_slot} {vddl}
+ {first+6*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+5*read_slot} 0
+ {first+6*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+7*read_slot} {vddl}
+ {first+6*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+9*read_slot} 0
+ {first+6*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+11*read_slot} {vddl}
+ {first+6*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+13*read_slot} 0
+ {first+6*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+15*read_slot} {vddl}
+ {first+6*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+1*read_slot} 0
+ {first+7*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+3*read_slot} {vddl}
+ {first+7*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+5*read_slot} 0
+ {first+7*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+7*read_slot} {vddl}
+ {first+7*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+9*read_slot} 0
+ {first+7*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+11*read_slot} {vddl}
+ {first+7*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+13*read_slot} 0
+ {first+7*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+15*read_slot} {vddl}
+ {first+7*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+1*read_slot} 0
+ {first+8*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+3*read_slot} {vddl}
+ {first+8*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+5*read_slot} 0
+ {first+8*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+7*read_slot} {vddl}
+ {first+8*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+9*read_slot} 0
+ {first+8*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+11*read_slot} {vddl}
+ {first+8*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+13*read_slot} 0
+ {first+8*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+15*read_slot} {vddl}
+ {first+8*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+1*read_slot} 0
+ {first+9*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+3*read_slot} {vddl}
+ {first+9*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+5*read_slot} 0
+ {first+9*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+7*read_slot} {vddl}
+ {first+9*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+9*read_slot} 0
+ {first+9*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+11*read_slot} {vddl}
+ {first+9*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+13*read_slot} 0
+ {first+9*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+15*read_slot} {vddl}
+ {first+9*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+1*read_slot} 0
+ {first+10*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+3*read_slot} {vddl}
+ {first+10*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+5*read_slot} 0
+ {first+10*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+7*read_slot} {vddl}
+ {first+10*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+9*read_slot} 0
+ {first+10*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+11*read_slot} {vddl}
+ {first+10*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+13*read_slot} 0
+ {first+10*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+15*read_slot} {vddl}
+ {first+10*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+1*read_slot} 0
+ {first+11*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+3*read_slot} {vddl}
+ {first+11*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+5*read_slot} 0
+ {first+11*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+7*read_slot} {vddl}
+ {first+11*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+9*read_slot} 0
+ {first+11*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+11*read_slot} {vddl}
+ {first+11*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+13*read_slot} 0
+ {first+11*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+15*read_slot} {vddl}
+ {first+11*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+1*read_slot} 0
+ {first+12*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+3*read_slot} {vddl}
+ {first+12*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+5*read_slot} 0
+ {first+12*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+7*read_slot} {vddl}
+ {first+12*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+9*read_slot} 0
+ {first+12*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+11*read_slot} {vddl}
+ {first+12*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+13*read_slot} 0
+ {first+12*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+15*read_slot} {vddl}
+ {first+12*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+1*read_slot} 0
+ {first+13*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+3*read_slot} {vddl}
+ {first+13*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+5*read_slot} 0
+ {first+13*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+7*read_slot} {vddl}
+ {first+13*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+9*read_slot} 0
+ {first+13*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+11*read_slot} {vddl}
+ {first+13*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+13*read_slot} 0
+ {first+13*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+15*read_slot} {vddl}
+ {first+13*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+1*read_slot} 0
+ {first+14*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+3*read_slot} {vddl}
+ {first+14*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+5*read_slot} 0
+ {first+14*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+7*read_slot} {vddl}
+ {first+14*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+9*read_slot} 0
+ {first+14*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+11*read_slot} {vddl}
+ {first+14*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+13*read_slot} 0
+ {first+14*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+15*read_slot} {vddl}
+ {first+14*spacing+read_delay+15*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+1*read_slot} 0
+ {first+15*spacing+read_delay+1*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+3*read_slot} {vddl}
+ {first+15*spacing+read_delay+3*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+5*read_slot} 0
+ {first+15*spacing+read_delay+5*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+7*read_slot} {vddl}
+ {first+15*spacing+read_delay+7*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+9*read_slot} 0
+ {first+15*spacing+read_delay+9*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+11*read_slot} {vddl}
+ {first+15*spacing+read_delay+11*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+13*read_slot} 0
+ {first+15*spacing+read_delay+13*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+15*read_slot} {vddl}
+ {first+15*spacing+read_delay+15*read_slot+read_edge} 0)
vrd_sel1 rd_sel1 0 pwl(
+ 0 0
+ {reset_release+read_delay+2*read_slot} 0
+ {reset_release+read_delay+2*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+6*read_slot} {vddl}
+ {reset_release+read_delay+6*read_slot+read_edge} 0
+ {reset_release+read_delay+10*read_slot} 0
+ {reset_release+read_delay+10*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+14*read_slot} {vddl}
+ {reset_release+read_delay+14*read_slot+read_edge} 0
+ {prime+read_delay+2*read_slot} 0
+ {prime+read_delay+2*read_slot+read_edge} {vddl}
+ {prime+read_delay+6*read_slot} {vddl}
+ {prime+read_delay+6*read_slot+read_edge} 0
+ {prime+read_delay+10*read_slot} 0
+ {prime+read_delay+10*read_slot+read_edge} {vddl}
+ {prime+read_delay+14*read_slot} {vddl}
+ {prime+read_delay+14*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+2*read_slot} 0
+ {first+0*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+6*read_slot} {vddl}
+ {first+0*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+10*read_slot} 0
+ {first+0*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+14*read_slot} {vddl}
+ {first+0*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+2*read_slot} 0
+ {first+1*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+6*read_slot} {vddl}
+ {first+1*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+10*read_slot} 0
+ {first+1*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+14*read_slot} {vddl}
+ {first+1*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+2*read_slot} 0
+ {first+2*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+6*read_slot} {vddl}
+ {first+2*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+10*read_slot} 0
+ {first+2*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+14*read_slot} {vddl}
+ {first+2*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+2*read_slot} 0
+ {first+3*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+6*read_slot} {vddl}
+ {first+3*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+10*read_slot} 0
+ {first+3*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+14*read_slot} {vddl}
+ {first+3*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+2*read_slot} 0
+ {first+4*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+6*read_slot} {vddl}
+ {first+4*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+10*read_slot} 0
+ {first+4*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+14*read_slot} {vddl}
+ {first+4*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+2*read_slot} 0
+ {first+5*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+6*read_slot} {vddl}
+ {first+5*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+10*read_slot} 0
+ {first+5*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+14*read_slot} {vddl}
+ {first+5*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+2*read_slot} 0
+ {first+6*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+6*read_slot} {vddl}
+ {first+6*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+10*read_slot} 0
+ {first+6*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+14*read_slot} {vddl}
+ {first+6*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+2*read_slot} 0
+ {first+7*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+6*read_slot} {vddl}
+ {first+7*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+10*read_slot} 0
+ {first+7*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+14*read_slot} {vddl}
+ {first+7*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+2*read_slot} 0
+ {first+8*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+6*read_slot} {vddl}
+ {first+8*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+10*read_slot} 0
+ {first+8*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+14*read_slot} {vddl}
+ {first+8*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+2*read_slot} 0
+ {first+9*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+6*read_slot} {vddl}
+ {first+9*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+10*read_slot} 0
+ {first+9*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+14*read_slot} {vddl}
+ {first+9*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+2*read_slot} 0
+ {first+10*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+6*read_slot} {vddl}
+ {first+10*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+10*read_slot} 0
+ {first+10*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+14*read_slot} {vddl}
+ {first+10*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+2*read_slot} 0
+ {first+11*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+6*read_slot} {vddl}
+ {first+11*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+10*read_slot} 0
+ {first+11*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+14*read_slot} {vddl}
+ {first+11*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+2*read_slot} 0
+ {first+12*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+6*read_slot} {vddl}
+ {first+12*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+10*read_slot} 0
+ {first+12*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+14*read_slot} {vddl}
+ {first+12*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+2*read_slot} 0
+ {first+13*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+6*read_slot} {vddl}
+ {first+13*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+10*read_slot} 0
+ {first+13*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+14*read_slot} {vddl}
+ {first+13*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+2*read_slot} 0
+ {first+14*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+6*read_slot} {vddl}
+ {first+14*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+10*read_slot} 0
+ {first+14*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+14*read_slot} {vddl}
+ {first+14*spacing+read_delay+14*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+2*read_slot} 0
+ {first+15*spacing+read_delay+2*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+6*read_slot} {vddl}
+ {first+15*spacing+read_delay+6*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+10*read_slot} 0
+ {first+15*spacing+read_delay+10*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+14*read_slot} {vddl}
+ {first+15*spacing+read_delay+14*read_slot+read_edge} 0)
vrd_sel2 rd_sel2 0 pwl(
+ 0 0
+ {reset_release+read_delay+4*read_slot} 0
+ {reset_release+read_delay+4*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+12*read_slot} {vddl}
+ {reset_release+read_delay+12*read_slot+read_edge} 0
+ {prime+read_delay+4*read_slot} 0
+ {prime+read_delay+4*read_slot+read_edge} {vddl}
+ {prime+read_delay+12*read_slot} {vddl}
+ {prime+read_delay+12*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+4*read_slot} 0
+ {first+0*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+12*read_slot} {vddl}
+ {first+0*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+4*read_slot} 0
+ {first+1*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+12*read_slot} {vddl}
+ {first+1*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+4*read_slot} 0
+ {first+2*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+12*read_slot} {vddl}
+ {first+2*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+4*read_slot} 0
+ {first+3*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+12*read_slot} {vddl}
+ {first+3*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+4*read_slot} 0
+ {first+4*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+12*read_slot} {vddl}
+ {first+4*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+4*read_slot} 0
+ {first+5*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+12*read_slot} {vddl}
+ {first+5*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+4*read_slot} 0
+ {first+6*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+12*read_slot} {vddl}
+ {first+6*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+4*read_slot} 0
+ {first+7*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+12*read_slot} {vddl}
+ {first+7*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+4*read_slot} 0
+ {first+8*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+12*read_slot} {vddl}
+ {first+8*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+4*read_slot} 0
+ {first+9*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+12*read_slot} {vddl}
+ {first+9*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+4*read_slot} 0
+ {first+10*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+12*read_slot} {vddl}
+ {first+10*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+4*read_slot} 0
+ {first+11*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+12*read_slot} {vddl}
+ {first+11*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+4*read_slot} 0
+ {first+12*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+12*read_slot} {vddl}
+ {first+12*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+4*read_slot} 0
+ {first+13*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+12*read_slot} {vddl}
+ {first+13*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+4*read_slot} 0
+ {first+14*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+12*read_slot} {vddl}
+ {first+14*spacing+read_delay+12*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+4*read_slot} 0
+ {first+15*spacing+read_delay+4*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+12*read_slot} {vddl}
+ {first+15*spacing+read_delay+12*read_slot+read_edge} 0)
vrd_sel3 rd_sel3 0 pwl(
+ 0 0
+ {reset_release+read_delay+8*read_slot} 0
+ {reset_release+read_delay+8*read_slot+read_edge} {vddl}
+ {reset_release+read_delay+16*read_slot} {vddl}
+ {reset_release+read_delay+16*read_slot+read_edge} 0
+ {prime+read_delay+8*read_slot} 0
+ {prime+read_delay+8*read_slot+read_edge} {vddl}
+ {prime+read_delay+16*read_slot} {vddl}
+ {prime+read_delay+16*read_slot+read_edge} 0
+ {first+0*spacing+read_delay+8*read_slot} 0
+ {first+0*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+0*spacing+read_delay+16*read_slot} {vddl}
+ {first+0*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+1*spacing+read_delay+8*read_slot} 0
+ {first+1*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+1*spacing+read_delay+16*read_slot} {vddl}
+ {first+1*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+2*spacing+read_delay+8*read_slot} 0
+ {first+2*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+2*spacing+read_delay+16*read_slot} {vddl}
+ {first+2*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+3*spacing+read_delay+8*read_slot} 0
+ {first+3*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+3*spacing+read_delay+16*read_slot} {vddl}
+ {first+3*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+4*spacing+read_delay+8*read_slot} 0
+ {first+4*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+4*spacing+read_delay+16*read_slot} {vddl}
+ {first+4*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+5*spacing+read_delay+8*read_slot} 0
+ {first+5*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+5*spacing+read_delay+16*read_slot} {vddl}
+ {first+5*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+6*spacing+read_delay+8*read_slot} 0
+ {first+6*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+6*spacing+read_delay+16*read_slot} {vddl}
+ {first+6*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+7*spacing+read_delay+8*read_slot} 0
+ {first+7*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+7*spacing+read_delay+16*read_slot} {vddl}
+ {first+7*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+8*spacing+read_delay+8*read_slot} 0
+ {first+8*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+8*spacing+read_delay+16*read_slot} {vddl}
+ {first+8*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+9*spacing+read_delay+8*read_slot} 0
+ {first+9*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+9*spacing+read_delay+16*read_slot} {vddl}
+ {first+9*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+10*spacing+read_delay+8*read_slot} 0
+ {first+10*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+10*spacing+read_delay+16*read_slot} {vddl}
+ {first+10*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+11*spacing+read_delay+8*read_slot} 0
+ {first+11*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+11*spacing+read_delay+16*read_slot} {vddl}
+ {first+11*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+12*spacing+read_delay+8*read_slot} 0
+ {first+12*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+12*spacing+read_delay+16*read_slot} {vddl}
+ {first+12*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+13*spacing+read_delay+8*read_slot} 0
+ {first+13*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+13*spacing+read_delay+16*read_slot} {vddl}
+ {first+13*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+14*spacing+read_delay+8*read_slot} 0
+ {first+14*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+14*spacing+read_delay+16*read_slot} {vddl}
+ {first+14*spacing+read_delay+16*read_slot+read_edge} 0
+ {first+15*spacing+read_delay+8*read_slot} 0
+ {first+15*spacing+read_delay+8*read_slot+read_edge} {vddl}
+ {first+15*spacing+read_delay+16*read_slot} {vddl}
+ {first+15*spacing+read_delay+16*read_slot+read_edge} 0)
