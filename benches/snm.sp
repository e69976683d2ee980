* weyrbl hold SNM
.include ../cells/weyrbl_bitcell.sp

* hold bias
vdd vdd 0 {vdd}
vwl wl 0 0
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wl rwl rwlb bl blb rbl vdd 0 weyrbl_bitcell

* storage node drivers
* Each source reaches its node through a resistor that is switched between 1 mOhm and 1 POhm,
* so both curves come from the same instance and the same mismatch draw within one run.
vq fq 0 0
rq fq xdut.q 1e-3
vqb fqb 0 0
rqb fqb xdut.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let vsup = @vdd[dc]

* sweep Q, read QB
dc vq 0 $&vsup 2m
wrdata snm_q.txt v(xdut.qb)

* sweep QB, read Q
reset
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $&vsup 2m
wrdata snm_qb.txt v(xdut.q)
.endc
