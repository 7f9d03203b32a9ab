step: midscale and full-scale steps in the state after calibration
* ==============================================================================
* step.sp  midscale glitch and full-scale settling
* ==============================================================================
* The sequencer's ports hold the state that calibration leaves, with every
* trim at its top code: the most current in every cell gives the largest swing
* of VCS, of the switch drains and of VL. The run starts from the operating
* point, the data path leaves reset on the CLK fall at 8 ns, when the first
* code (127) is applied, and it reaches the outputs at 12 ns. Codes 127, 128
* and 127 are held 40 ns each (glitch, both orders), then 0, 255 and 0 for 104
* ns each, so that the full-scale levels and the bias lines are static before
* the band of the settling time is centred.

.include benches/harness.inc
.include benches/state.inc

* ------------------------------------------------------------------------------
* Clock, 50 ps edges
* ------------------------------------------------------------------------------
VCLK   CLKSRC 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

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
VD7    DIN7 0 pwl(0 0 48.00n 0 48.05n {vdd} 88.00n {vdd} 88.05n 0 232.00n 0 232.05n {vdd} 336.00n
+ {vdd} 336.05n 0)
VD6    DIN6 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD5    DIN5 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD4    DIN4 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD3    DIN3 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD2    DIN2 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD1    DIN1 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)
VD0    DIN0 0 pwl(0 0 8.00n 0 8.05n {vdd} 48.00n {vdd} 48.05n 0 88.00n 0 88.05n {vdd} 128.00n {vdd}
+ 128.05n 0 232.00n 0 232.05n {vdd} 336.00n {vdd} 336.05n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(drstn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) v(xdac.vl) v(xdac.xcell8.vcs)
save v(xdac.xcell1.dp) v(xdac.xcell1.dn) v(xdac.xcell8.dp) v(xdac.xcell8.dn)
save v(xdac.xcell15.dp) v(xdac.xcell15.dn) v(xdac.xcellb3.dp) v(xdac.xcellb3.dn)
tran 20p 448n 0 500p
rusage all

* highest switch drain of four cells that are idle in turn
let drain_a = (v(xdac.xcell1.dp) gt v(xdac.xcell1.dn)) * v(xdac.xcell1.dp)
+ + (v(xdac.xcell1.dp) le v(xdac.xcell1.dn)) * v(xdac.xcell1.dn)
let drain_b = (v(xdac.xcell8.dp) gt v(xdac.xcell8.dn)) * v(xdac.xcell8.dp)
+ + (v(xdac.xcell8.dp) le v(xdac.xcell8.dn)) * v(xdac.xcell8.dn)
let drain_c = (v(xdac.xcell15.dp) gt v(xdac.xcell15.dn)) * v(xdac.xcell15.dp)
+ + (v(xdac.xcell15.dp) le v(xdac.xcell15.dn)) * v(xdac.xcell15.dn)
let drain_d = (v(xdac.xcellb3.dp) gt v(xdac.xcellb3.dn)) * v(xdac.xcellb3.dp)
+ + (v(xdac.xcellb3.dp) le v(xdac.xcellb3.dn)) * v(xdac.xcellb3.dn)
let drain_ab = (drain_a gt drain_b) * drain_a + (drain_a le drain_b) * drain_b
let drain_cd = (drain_c gt drain_d) * drain_c + (drain_c le drain_d) * drain_d
let vdrain_idle = (drain_ab gt drain_cd) * drain_ab + (drain_ab le drain_cd) * drain_cd
let ioutp = i(vip)
let ioutn = i(vin)
let clk = v(clk)
let drstn = v(drstn)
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
wrdata step.txt clk drstn d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn vl vcs vdrain_idle
.endc
.end
