# rlimit at the least of the range
[solver]
rlimit = 1
longest_solve_seconds = 0.12
