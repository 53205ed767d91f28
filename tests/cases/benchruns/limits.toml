# included rows
[[spec]]
name = "q_nominal"
figure = "ac.q"
min = 2.4
max = 3.6

[[spec]]
name = "power"
figure = "power.p_uw"
max = 0.6
