Settings test deck at the default gmin
.option reltol=1e-4
+ gmin=1e-12
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
.endc
.end
