# a key the reader does not know
[solver]
rlimit = 20000000
longest_solve_seconds = 0.12
seed = 1
