# no end
[solver]
rlimit = 20000000
longest_solve_seconds = inf
