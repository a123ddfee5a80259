* Held levels of channels with known sampling instants

* channel offset (V), gain and effective sampling instant (ns)
.param offset0=3m gain0=0.95 instant0=0.150
.param offset1=-2m gain1=0.97 instant1=0.160

* held level of each run, 0.2 V/ns crossing 1 ns before (early) or after (late) the edge
.param rise_early0={offset0+gain0*0.2*(instant0+1)}
.param fall_early0={offset0-gain0*0.2*(instant0+1)}
.param fall_late0={offset0-gain0*0.2*(instant0-1)}
.param rise_late0={offset0+gain0*0.2*(instant0-1)}
.param rise_early1={offset1+gain1*0.2*(instant1+1)}
.param fall_early1={offset1-gain1*0.2*(instant1+1)}
.param fall_late1={offset1-gain1*0.2*(instant1-1)}
.param rise_late1={offset1+gain1*0.2*(instant1-1)}

* each level flat for 1 ns either side of its read, 9.8 ns after the
* channel's sampling edge, and no difference between reads
vhold0p hold0p 0 pwl(0 0.45 58.825n {0.45+rise_early0/2} 60.825n {0.45+rise_early0/2} 79.825n 0.45 98.825n {0.45+fall_early0/2} 100.825n {0.45+fall_early0/2} 119.825n 0.45
+ 138.825n {0.45+fall_late0/2} 140.825n {0.45+fall_late0/2} 159.825n 0.45 178.825n {0.45+rise_late0/2} 180.825n {0.45+rise_late0/2} 199.825n 0.45)
vhold0n hold0n 0 pwl(0 0.45 58.825n {0.45-rise_early0/2} 60.825n {0.45-rise_early0/2} 79.825n 0.45 98.825n {0.45-fall_early0/2} 100.825n {0.45-fall_early0/2} 119.825n 0.45
+ 138.825n {0.45-fall_late0/2} 140.825n {0.45-fall_late0/2} 159.825n 0.45 178.825n {0.45-rise_late0/2} 180.825n {0.45-rise_late0/2} 199.825n 0.45)
vhold1p hold1p 0 pwl(0 0.45 68.825n {0.45+rise_early1/2} 70.825n {0.45+rise_early1/2} 89.825n 0.45 108.825n {0.45+fall_early1/2} 110.825n {0.45+fall_early1/2} 129.825n 0.45
+ 148.825n {0.45+fall_late1/2} 150.825n {0.45+fall_late1/2} 169.825n 0.45 188.825n {0.45+rise_late1/2} 190.825n {0.45+rise_late1/2} 209.825n 0.45)
vhold1n hold1n 0 pwl(0 0.45 68.825n {0.45-rise_early1/2} 70.825n {0.45-rise_early1/2} 89.825n 0.45 108.825n {0.45-fall_early1/2} 110.825n {0.45-fall_early1/2} 129.825n 0.45
+ 148.825n {0.45-fall_late1/2} 150.825n {0.45-fall_late1/2} 169.825n 0.45 188.825n {0.45-rise_late1/2} 190.825n {0.45-rise_late1/2} 209.825n 0.45)

.control
set num_threads=1
tran 0.1n 200n
* measure
.endc
.end
