Input noise margin of the domino buffers

* supplies and controls, awake with CLK high after one precharge
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vclk clk 0 pwl(0 0 5n 0 5.2n {vdd})

* data input ramps slowly from 0 to VDD
va a 0 pwl(0 0 20n 0 2020n {vdd})

* cells under test
xfbuf clk a sleep sleepb 0 0 vpwr vpwr xf lbd_fbuf_1
xbuf clk a sleep sleepb 0 0 vpwr vpwr xb lbd_buf_1
cxf xf 0 5f
cxb xb 0 5f

.option gmin=1e-15
.tran 0.2n 2030n 0 1n

.control
set num_threads=1
run

* find the input level where each output reaches 10% of VDD
let supply = v(vpwr)[0]
let trip = 0.1 * supply
meas tran vin_lbd_fbuf_1 find v(a) when v(xf)=$&trip rise=1
meas tran vin_lbd_buf_1 find v(a) when v(xb)=$&trip rise=1
let nm_lbd_fbuf_1 = 100 * vin_lbd_fbuf_1 / supply
let nm_lbd_buf_1 = 100 * vin_lbd_buf_1 / supply
print nm_lbd_fbuf_1 nm_lbd_buf_1
.endc
.end
