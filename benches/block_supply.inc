* block bench supply, reference rail and nominal codes

* supply and the bench's own reference rail
vsup vdd 0 {vdd}
vrail rail 0 1.8
iiref rail iref 10n
diref iref rail dbench
.model dbench d is=1e-16

* nominal codes: fcode 13, qcode 5
vhi hi 0 {vdd}
rf0 hi fcode0 1k
rf1 0 fcode1 1k
rf2 hi fcode2 1k
rf3 hi fcode3 1k
rf4 0 fcode4 1k
rf5 0 fcode5 1k
rq0 hi qcode0 1k
rq1 0 qcode1 1k
rq2 hi qcode2 1k
