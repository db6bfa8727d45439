Runner test deck that prints one figure
.option gmin=1e-15
v1 a 0 1.5
r1 a 0 1k
.control
set num_threads=1
op
let level = v(a)
echo "level = $&level"
.endc
.end
