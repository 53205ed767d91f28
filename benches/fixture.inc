* channel bench fixture

* supply and the bench's own reference rail
Vdd vdd 0 dc {vdd} pwl(0 {supplystart*vdd} {supplyedge} {vdd})
Vbench rail 0 1.8
Iref rail iref 10n
* the reference source cannot drive iref above its own rail
Dref iref rail dbench
.model dbench d is=1e-16

* sensor behind 1 Mohm; each deck drives emf from vcm
Rsens emf inp 1meg
Cload out 0 2p

* codes through 1 kohm with real edges, one source a bit
Vf0 fs0 0 dc {vdd*(floor(fcode/1)-2*floor(fcode/2))} pwl(0 {codestart*vdd*(floor(fcode/1)-2*floor(fcode/2))} {codeedge} {vdd*(floor(fcode/1)-2*floor(fcode/2))})
Vf1 fs1 0 dc {vdd*(floor(fcode/2)-2*floor(fcode/4))} pwl(0 {codestart*vdd*(floor(fcode/2)-2*floor(fcode/4))} {codeedge} {vdd*(floor(fcode/2)-2*floor(fcode/4))})
Vf2 fs2 0 dc {vdd*(floor(fcode/4)-2*floor(fcode/8))} pwl(0 {codestart*vdd*(floor(fcode/4)-2*floor(fcode/8))} {codeedge} {vdd*(floor(fcode/4)-2*floor(fcode/8))})
Vf3 fs3 0 dc {vdd*(floor(fcode/8)-2*floor(fcode/16))} pwl(0 {codestart*vdd*(floor(fcode/8)-2*floor(fcode/16))} {codeedge} {vdd*(floor(fcode/8)-2*floor(fcode/16))})
Vf4 fs4 0 dc {vdd*(floor(fcode/16)-2*floor(fcode/32))} pwl(0 {codestart*vdd*(floor(fcode/16)-2*floor(fcode/32))} {codeedge} {vdd*(floor(fcode/16)-2*floor(fcode/32))})
Vf5 fs5 0 dc {vdd*(floor(fcode/32)-2*floor(fcode/64))} pwl(0 {codestart*vdd*(floor(fcode/32)-2*floor(fcode/64))} {codeedge} {vdd*(floor(fcode/32)-2*floor(fcode/64))})
Vq0 qs0 0 dc {vdd*(floor(qcode/1)-2*floor(qcode/2))} pwl(0 {codestart*vdd*(floor(qcode/1)-2*floor(qcode/2))} {codeedge} {vdd*(floor(qcode/1)-2*floor(qcode/2))})
Vq1 qs1 0 dc {vdd*(floor(qcode/2)-2*floor(qcode/4))} pwl(0 {codestart*vdd*(floor(qcode/2)-2*floor(qcode/4))} {codeedge} {vdd*(floor(qcode/2)-2*floor(qcode/4))})
Vq2 qs2 0 dc {vdd*(floor(qcode/4)-2*floor(qcode/8))} pwl(0 {codestart*vdd*(floor(qcode/4)-2*floor(qcode/8))} {codeedge} {vdd*(floor(qcode/4)-2*floor(qcode/8))})
Rf0 fs0 fcode0 1k
Rf1 fs1 fcode1 1k
Rf2 fs2 fcode2 1k
Rf3 fs3 fcode3 1k
Rf4 fs4 fcode4 1k
Rf5 fs5 fcode5 1k
Rq0 qs0 qcode0 1k
Rq1 qs1 qcode1 1k
Rq2 qs2 qcode2 1k
