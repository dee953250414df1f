# rlimit one under the range
[solver]
rlimit = 0
longest_solve_seconds = 0.12
