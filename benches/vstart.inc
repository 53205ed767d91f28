* operating-point start value
* vcm = nb + 3/7 (vdd - nb), with nb near 0.3 V (ref bench)
.param vstart={0.3 + 3/7*(vdd - 0.3)}
