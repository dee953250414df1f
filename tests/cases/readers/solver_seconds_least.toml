# the shortest solve allowed
[solver]
rlimit = 20000000
longest_solve_seconds = 0.0001
