Settings test deck with a garbled gmin
.option gmin=1e-1x5
v1 a 0 1
.control
set num_threads=1
.endc
.end
