Noise of a 1 Mohm resistor referred to a current source
.temp 27
I1 0 n dc 0 ac 1
R1 n 0 1meg
.control
noise v(n) i1 dec 1 100 1000
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
