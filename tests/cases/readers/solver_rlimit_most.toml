# rlimit at z3's largest, 2^32 - 1
[solver]
rlimit = 4294967295
longest_solve_seconds = 0.12
