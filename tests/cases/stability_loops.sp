* Two-pole loops of known crossover and phase margin

* dc gain and poles of each loop
.param gain_p=1000 pole1_p=100k pole2_p=150meg
.param gain_n=1000 pole1_n=100k pole2_n=70.7meg

vdrive drive 0 dc 0 ac 1

* positive loop, the probe net carrying minus the loop gain
ep1 ap 0 drive 0 {-gain_p}
rp1 ap bp 1k
cp1 bp 0 {1/(6.283185307*1k*pole1_p)}
ep2 cp 0 bp 0 1
rp2 cp dp 1k
cp2 dp 0 {1/(6.283185307*1k*pole2_p)}
exp xp 0 dp 0 1

* negative loop
en1 an 0 drive 0 {-gain_n}
rn1 an bn 1k
cn1 bn 0 {1/(6.283185307*1k*pole1_n)}
en2 cn 0 bn 0 1
rn2 cn dn 1k
cn2 dn 0 {1/(6.283185307*1k*pole2_n)}
exn xn 0 dn 0 1

.control
set num_threads=1
ac dec 50 1e4 1e10
* measure
ac dec 50 1e4 1e10
* measure
.endc
.end
