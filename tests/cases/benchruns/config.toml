# rows on two benches, one sampled, one in the included file
include = "tests/cases/benchruns/limits.toml"

[[spec]]
name = "stopband"
figure = "ac.stopband_db"
min = 12

[[spec]]
name = "q_nominal_mismatch"
figure = "ac.q"
min = 2.4
samples = 40
