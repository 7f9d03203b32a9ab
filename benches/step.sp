step: midscale and full-scale steps after calibration
* ==============================================================================
* step.sp  midscale glitch and full-scale settling after calibration
* ==============================================================================
* Codes after CAL_DONE: 127, 128 and 127 held 40 ns each (glitch, both
* orders), then 0, 255 and 0 held 104 ns each, so the full-scale levels and
* the bias lines are static before the band of the settling time is centred.

.include benches/harness.inc

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
VIP    AVDD LOADP 0
RLP    LOADP OUTP 25
CLP    OUTP 0 1p
VIN    AVDD LOADN 0
RLN    LOADN OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Data, 50 ps edges
* ------------------------------------------------------------------------------
VD7    DIN7 0 pwl(0 0 2632.00n 0 2632.05n {vdd} 2672.00n {vdd} 2672.05n 0
+ 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD6    DIN6 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD5    DIN5 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD4    DIN4 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD3    DIN3 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD2    DIN2 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD1    DIN1 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)
VD0    DIN0 0 pwl(0 {vdd} 2632.00n {vdd} 2632.05n 0 2672.00n 0 2672.05n {vdd}
+ 2712.00n {vdd} 2712.05n 0 2816.00n 0 2816.05n {vdd} 2920.00n {vdd} 2920.05n 0)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) v(xdac.vl) v(xdac.xcell8.vcs) v(xdac.xcell1.dp) v(xdac.xcell1.dn)
tran 20p 3028n 2600n 500p
rusage totcputime

let dp = v(xdac.xcell1.dp)
let dn = v(xdac.xcell1.dn)
let vdrain_idle = (dp gt dn) * dp + (dp le dn) * dn
let ioutp = i(vip)
let ioutn = i(vin)
let clk = v(clk)
let cal_done = v(cal_done)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let vl = v(xdac.vl)
let vcs = v(xdac.xcell8.vcs)
wrdata step.txt clk cal_done d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn vl vcs vdrain_idle
.endc
.end
