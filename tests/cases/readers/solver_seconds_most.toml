# the longest solve allowed
[solver]
rlimit = 20000000
longest_solve_seconds = 400000
