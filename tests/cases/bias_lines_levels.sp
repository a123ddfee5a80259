* Folding nodes of known level

.param replica=0.166 fold0p=0.166 fold0n=0.166 fold1p=0.166 fold1n=0.166

* the bias's replica and each buffer side's folding node
vreplica vrep 0 {replica}
vfold0p xch0_xbuf_fp 0 {fold0p}
vfold0n xch0_xbuf_fn 0 {fold0n}
vfold1p xch1_xbuf_fp 0 {fold1p}
vfold1n xch1_xbuf_fn 0 {fold1n}

.control
set num_threads=1
op
* measure
.endc
.end
