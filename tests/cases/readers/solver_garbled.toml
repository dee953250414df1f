# text after the value
[solver]
rlimit = 20000000 steps
longest_solve_seconds = 0.12
