Noise of a 1 Mohm resistor over 100 Hz to 1100 Hz
.temp 27
V1 in 0 dc 0 ac 1
R1 in out 1meg
.control
noise v(out) v1 lin 201 100 1100 1
setplot noise2
print all > noise.txt
.endc
.end
