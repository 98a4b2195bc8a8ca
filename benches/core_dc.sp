okalinksense core_dc: offset and dead-zone gain of okl_core alone
vdd VDD 0 {vdd}
vss VSS 0 0

* bias lines, unit devices at 10 uA
ibp vbp 0 10u
xdp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibn VDD vbn 10u
xdn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs at the re-bias level
.param vcm={vdd/4}
vinp ina 0 {vcm}
vinn inb 0 {vcm}
rsp ina inpa 50
rsn inb inna 50

xcore VDD VSS inpa inna vbn vbp outmax outmin okl_core

.control
set num_threads=1

* offset
op
let t = (v(outmax) - v(outmin))*1000
set off = $&t
let t = v(ina) + 0.015
set high = $&t
let t = v(ina) - 0.015
set low = $&t

* dead-zone gain, 30 mV each way
alter vinp dc = $high
alter vinn dc = $low
op
let t = (v(outmax) - v(outmin))*1000
set up = $&t
alter vinp dc = $low
alter vinn dc = $high
op
let t = (v(outmax) - v(outmin))*1000
let k = (($up - $off) + (t - $off))/2/30
echo "core_offset_mv = $off"
echo "dead_zone_k = $&k"
.endc
.end
