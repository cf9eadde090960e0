* no convergence: two sources fight
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
