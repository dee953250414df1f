# rlimit one past z3's largest; a cast to 32 bits would make it 0
[solver]
rlimit = 4294967296
longest_solve_seconds = 0.12
