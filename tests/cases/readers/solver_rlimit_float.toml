# rlimit written as a float
[solver]
rlimit = 20000000.5
longest_solve_seconds = 0.12
