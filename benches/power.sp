power: both supplies at 250 MS/s with a 23 MHz sine, calibration idle
* ==============================================================================
* power.sp  supply power with a coherent 23 MHz sine of codes
* ==============================================================================
* The sequencer's ports hold the state that calibration leaves, with every
* trim at its top code, the most current that the cells can draw. From the
* operating point the data path leaves reset at 8 ns; the codes are samples n
* of a sine of 23 cycles in 250 samples at 250 MS/s, applied at 4n ns, and the
* power is averaged over the last four whole cycles of the sine.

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
VD7    DIN7 0 pwl(0 {vdd} 24.00n {vdd} 24.05n 0 44.00n 0 44.05n {vdd} 68.00n {vdd} 68.05n 0 88.00n 0
+ 88.05n {vdd} 112.00n {vdd} 112.05n 0 132.00n 0 132.05n {vdd} 156.00n {vdd} 156.05n 0 176.00n 0
+ 176.05n {vdd} 196.00n {vdd} 196.05n 0 220.00n 0 220.05n {vdd})
VD6    DIN6 0 pwl(0 0 4.00n 0 4.05n {vdd} 20.00n {vdd} 20.05n 0 24.00n 0 24.05n {vdd} 28.00n {vdd}
+ 28.05n 0 40.00n 0 40.05n {vdd} 44.00n {vdd} 44.05n 0 48.00n 0 48.05n {vdd} 64.00n {vdd} 64.05n 0
+ 68.00n 0 68.05n {vdd} 72.00n {vdd} 72.05n 0 84.00n 0 84.05n {vdd} 88.00n {vdd} 88.05n 0 92.00n 0
+ 92.05n {vdd} 108.00n {vdd} 108.05n 0 112.00n 0 112.05n {vdd} 116.00n {vdd} 116.05n 0 128.00n 0
+ 128.05n {vdd} 132.00n {vdd} 132.05n 0 136.00n 0 136.05n {vdd} 152.00n {vdd} 152.05n 0 172.00n 0
+ 172.05n {vdd} 176.00n {vdd} 176.05n 0 180.00n 0 180.05n {vdd} 200.00n {vdd} 200.05n 0 216.00n 0
+ 216.05n {vdd} 220.00n {vdd} 220.05n 0)
VD5    DIN5 0 pwl(0 0 8.00n 0 8.05n {vdd} 16.00n {vdd} 16.05n 0 52.00n 0 52.05n {vdd} 60.00n {vdd}
+ 60.05n 0 96.00n 0 96.05n {vdd} 104.00n {vdd} 104.05n 0 140.00n 0 140.05n {vdd} 148.00n {vdd}
+ 148.05n 0 156.00n 0 156.05n {vdd} 160.00n {vdd} 160.05n 0 176.00n 0 176.05n {vdd} 192.00n {vdd}
+ 192.05n 0 196.00n 0 196.05n {vdd} 204.00n {vdd} 204.05n 0 212.00n 0 212.05n {vdd})
VD4    DIN4 0 pwl(0 0 8.00n 0 8.05n {vdd} 32.00n {vdd} 32.05n 0 52.00n 0 52.05n {vdd} 68.00n {vdd}
+ 68.05n 0 72.00n 0 72.05n {vdd} 76.00n {vdd} 76.05n 0 80.00n 0 80.05n {vdd} 84.00n {vdd} 84.05n 0
+ 88.00n 0 88.05n {vdd} 108.00n {vdd} 108.05n 0 116.00n 0 116.05n {vdd} 120.00n {vdd} 120.05n 0
+ 124.00n 0 124.05n {vdd} 148.00n {vdd} 148.05n 0 156.00n 0 156.05n {vdd} 160.00n {vdd} 160.05n 0
+ 168.00n 0 168.05n {vdd} 176.00n {vdd} 176.05n 0 184.00n 0 184.05n {vdd} 192.00n {vdd} 192.05n 0
+ 196.00n 0 196.05n {vdd} 204.00n {vdd} 204.05n 0)
VD3    DIN3 0 pwl(0 0 12.00n 0 12.05n {vdd} 24.00n {vdd} 24.05n 0 28.00n 0 28.05n {vdd} 32.00n {vdd}
+ 32.05n 0 36.00n 0 36.05n {vdd} 40.00n {vdd} 40.05n 0 44.00n 0 44.05n {vdd} 60.00n {vdd} 60.05n 0
+ 68.00n 0 68.05n {vdd} 72.00n {vdd} 72.05n 0 84.00n 0 84.05n {vdd} 88.00n {vdd} 88.05n 0 96.00n 0
+ 96.05n {vdd} 104.00n {vdd} 104.05n 0 108.00n 0 108.05n {vdd} 112.00n {vdd} 112.05n 0 124.00n 0
+ 124.05n {vdd} 128.00n {vdd} 128.05n 0 132.00n 0 132.05n {vdd} 144.00n {vdd} 144.05n 0 148.00n 0
+ 148.05n {vdd} 152.00n {vdd} 152.05n 0 156.00n 0 156.05n {vdd} 164.00n {vdd} 164.05n 0 168.00n 0
+ 168.05n {vdd} 176.00n {vdd} 176.05n 0 184.00n 0 184.05n {vdd} 188.00n {vdd} 188.05n 0 196.00n 0
+ 196.05n {vdd} 200.00n {vdd} 200.05n 0 204.00n 0 204.05n {vdd} 208.00n {vdd} 208.05n 0 220.00n 0
+ 220.05n {vdd})
VD2    DIN2 0 pwl(0 0 4.00n 0 4.05n {vdd} 28.00n {vdd} 28.05n 0 36.00n 0 36.05n {vdd} 40.00n {vdd}
+ 40.05n 0 48.00n 0 48.05n {vdd} 52.00n {vdd} 52.05n 0 60.00n 0 60.05n {vdd} 76.00n {vdd} 76.05n 0
+ 80.00n 0 80.05n {vdd} 84.00n {vdd} 84.05n 0 92.00n 0 92.05n {vdd} 96.00n {vdd} 96.05n 0 108.00n 0
+ 108.05n {vdd} 116.00n {vdd} 116.05n 0 128.00n 0 128.05n {vdd} 136.00n {vdd} 136.05n 0 140.00n 0
+ 140.05n {vdd} 148.00n {vdd} 148.05n 0 156.00n 0 156.05n {vdd} 164.00n {vdd} 164.05n 0 168.00n 0
+ 168.05n {vdd} 180.00n {vdd} 180.05n 0 184.00n 0 184.05n {vdd} 188.00n {vdd} 188.05n 0 200.00n 0
+ 200.05n {vdd} 204.00n {vdd} 204.05n 0 212.00n 0 212.05n {vdd})
VD1    DIN1 0 pwl(0 0 16.00n 0 16.05n {vdd} 32.00n {vdd} 32.05n 0 36.00n 0 36.05n {vdd} 44.00n {vdd}
+ 44.05n 0 56.00n 0 56.05n {vdd} 76.00n {vdd} 76.05n 0 84.00n 0 84.05n {vdd} 92.00n {vdd} 92.05n 0
+ 96.00n 0 96.05n {vdd} 100.00n {vdd} 100.05n 0 136.00n 0 136.05n {vdd} 140.00n {vdd} 140.05n 0
+ 152.00n 0 152.05n {vdd} 156.00n {vdd} 156.05n 0 168.00n 0 168.05n {vdd} 172.00n {vdd} 172.05n 0
+ 180.00n 0 180.05n {vdd} 188.00n {vdd} 188.05n 0 208.00n 0 208.05n {vdd})
VD0    DIN0 0 pwl(0 0 4.00n 0 4.05n {vdd} 8.00n {vdd} 8.05n 0 12.00n 0 12.05n {vdd} 16.00n {vdd}
+ 16.05n 0 20.00n 0 20.05n {vdd} 32.00n {vdd} 32.05n 0 36.00n 0 36.05n {vdd} 40.00n {vdd} 40.05n 0
+ 44.00n 0 44.05n {vdd} 52.00n {vdd} 52.05n 0 56.00n 0 56.05n {vdd} 64.00n {vdd} 64.05n 0 84.00n 0
+ 84.05n {vdd} 92.00n {vdd} 92.05n 0 96.00n 0 96.05n {vdd} 104.00n {vdd} 104.05n 0 112.00n 0 112.05n
+ {vdd} 120.00n {vdd} 120.05n 0 124.00n 0 124.05n {vdd} 128.00n {vdd} 128.05n 0 136.00n 0 136.05n
+ {vdd} 148.00n {vdd} 148.05n 0 152.00n 0 152.05n {vdd} 160.00n {vdd} 160.05n 0 164.00n 0 164.05n
+ {vdd} 180.00n {vdd} 180.05n 0 188.00n 0 188.05n {vdd} 192.00n {vdd} 192.05n 0 196.00n 0 196.05n
+ {vdd} 204.00n {vdd} 204.05n 0 208.00n 0 208.05n {vdd} 212.00n {vdd} 212.05n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(drstn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) i(vdvdd) i(vavdd) v(dvdd) v(avdd)
tran 20p 220n 0 500p
rusage all

let ioutp = i(vip)
let ioutn = i(vin)
let ivdd = -i(vdvdd)
let ivdda = -i(vavdd)
let vdd = v(dvdd)
let vdda = v(avdd)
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
wrdata power.txt clk drstn d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn ivdd ivdda vdd vdda
.endc
.end
