Runner test deck that prints a word as a figure
.option gmin=1e-15
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
echo "level = high"
.endc
.end
