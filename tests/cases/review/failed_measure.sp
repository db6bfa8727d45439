Runner test deck whose measurement fails
.option gmin=1e-15
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
set num_threads=1
tran 10p 1n
meas tran crossing when v(a)=2 rise=1
echo "level = 1"
.endc
.end
