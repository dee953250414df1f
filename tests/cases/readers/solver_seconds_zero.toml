# no time at all
[solver]
rlimit = 20000000
longest_solve_seconds = 0
