Two-pole loop with a known return ratio
* x drives stage one (10 uS into 100 k || 1 nF), a unity buffer drives stage two
* (10 uS into 1 M || 10 pF), whose output returns to x through the break
g1 a 0 x 0 10u
r1 a 0 100k
c1 a 0 1n
e1 b 0 a 0 1
g2 0 c b 0 10u
r2 c 0 1meg
c2 c 0 10p
rin x 0 10meg
vbrk_single x c dc 0 ac 0
ibrk_single 0 x dc 0 ac 0
.control
echo "single" > stab_loops.txt
alter vbrk_single acmag = 1
ac dec 50 1 100meg
wrdata stab_v_single v(x) i(vbrk_single)
alter vbrk_single acmag = 0
alter ibrk_single acmag = 1
ac dec 50 1 100meg
wrdata stab_i_single v(x) i(vbrk_single)
.endc
.end
