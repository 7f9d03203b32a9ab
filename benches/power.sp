power: both supplies at 250 MS/s with a 23 MHz sine, calibration idle
* ==============================================================================
* power.sp  supply power with a coherent 23 MHz sine of codes
* ==============================================================================
* 23 cycles in 250 samples at 250 MS/s; 46 of them are played after CAL_DONE
* and the average is taken over the last four whole cycles of the sine.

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
VD7    DIN7 0 pwl(0 {vdd} 2096.00n {vdd} 2096.05n 0 2116.00n 0 2116.05n {vdd} 2140.00n {vdd}
+ 2140.05n 0 2160.00n 0 2160.05n {vdd} 2184.00n {vdd} 2184.05n 0 2204.00n 0 2204.05n {vdd} 2228.00n
+ {vdd} 2228.05n 0 2248.00n 0 2248.05n {vdd})
VD6    DIN6 0 pwl(0 0 2076.00n 0 2076.05n {vdd} 2092.00n {vdd} 2092.05n 0 2096.00n 0 2096.05n {vdd}
+ 2100.00n {vdd} 2100.05n 0 2112.00n 0 2112.05n {vdd} 2116.00n {vdd} 2116.05n 0 2120.00n 0 2120.05n
+ {vdd} 2136.00n {vdd} 2136.05n 0 2140.00n 0 2140.05n {vdd} 2144.00n {vdd} 2144.05n 0 2156.00n 0
+ 2156.05n {vdd} 2160.00n {vdd} 2160.05n 0 2164.00n 0 2164.05n {vdd} 2180.00n {vdd} 2180.05n 0
+ 2184.00n 0 2184.05n {vdd} 2188.00n {vdd} 2188.05n 0 2200.00n 0 2200.05n {vdd} 2204.00n {vdd}
+ 2204.05n 0 2208.00n 0 2208.05n {vdd} 2224.00n {vdd} 2224.05n 0 2244.00n 0 2244.05n {vdd} 2248.00n
+ {vdd} 2248.05n 0 2252.00n 0 2252.05n {vdd})
VD5    DIN5 0 pwl(0 0 2080.00n 0 2080.05n {vdd} 2088.00n {vdd} 2088.05n 0 2124.00n 0 2124.05n {vdd}
+ 2132.00n {vdd} 2132.05n 0 2168.00n 0 2168.05n {vdd} 2176.00n {vdd} 2176.05n 0 2212.00n 0 2212.05n
+ {vdd} 2220.00n {vdd} 2220.05n 0 2228.00n 0 2228.05n {vdd} 2232.00n {vdd} 2232.05n 0 2248.00n 0
+ 2248.05n {vdd} 2264.00n {vdd})
VD4    DIN4 0 pwl(0 0 2080.00n 0 2080.05n {vdd} 2104.00n {vdd} 2104.05n 0 2124.00n 0 2124.05n {vdd}
+ 2140.00n {vdd} 2140.05n 0 2144.00n 0 2144.05n {vdd} 2148.00n {vdd} 2148.05n 0 2152.00n 0 2152.05n
+ {vdd} 2156.00n {vdd} 2156.05n 0 2160.00n 0 2160.05n {vdd} 2180.00n {vdd} 2180.05n 0 2188.00n 0
+ 2188.05n {vdd} 2192.00n {vdd} 2192.05n 0 2196.00n 0 2196.05n {vdd} 2220.00n {vdd} 2220.05n 0
+ 2228.00n 0 2228.05n {vdd} 2232.00n {vdd} 2232.05n 0 2240.00n 0 2240.05n {vdd} 2248.00n {vdd}
+ 2248.05n 0 2256.00n 0 2256.05n {vdd} 2264.00n {vdd})
VD3    DIN3 0 pwl(0 0 2084.00n 0 2084.05n {vdd} 2096.00n {vdd} 2096.05n 0 2100.00n 0 2100.05n {vdd}
+ 2104.00n {vdd} 2104.05n 0 2108.00n 0 2108.05n {vdd} 2112.00n {vdd} 2112.05n 0 2116.00n 0 2116.05n
+ {vdd} 2132.00n {vdd} 2132.05n 0 2140.00n 0 2140.05n {vdd} 2144.00n {vdd} 2144.05n 0 2156.00n 0
+ 2156.05n {vdd} 2160.00n {vdd} 2160.05n 0 2168.00n 0 2168.05n {vdd} 2176.00n {vdd} 2176.05n 0
+ 2180.00n 0 2180.05n {vdd} 2184.00n {vdd} 2184.05n 0 2196.00n 0 2196.05n {vdd} 2200.00n {vdd}
+ 2200.05n 0 2204.00n 0 2204.05n {vdd} 2216.00n {vdd} 2216.05n 0 2220.00n 0 2220.05n {vdd} 2224.00n
+ {vdd} 2224.05n 0 2228.00n 0 2228.05n {vdd} 2236.00n {vdd} 2236.05n 0 2240.00n 0 2240.05n {vdd}
+ 2248.00n {vdd} 2248.05n 0 2256.00n 0 2256.05n {vdd} 2260.00n {vdd} 2260.05n 0)
VD2    DIN2 0 pwl(0 0 2076.00n 0 2076.05n {vdd} 2100.00n {vdd} 2100.05n 0 2108.00n 0 2108.05n {vdd}
+ 2112.00n {vdd} 2112.05n 0 2120.00n 0 2120.05n {vdd} 2124.00n {vdd} 2124.05n 0 2132.00n 0 2132.05n
+ {vdd} 2148.00n {vdd} 2148.05n 0 2152.00n 0 2152.05n {vdd} 2156.00n {vdd} 2156.05n 0 2164.00n 0
+ 2164.05n {vdd} 2168.00n {vdd} 2168.05n 0 2180.00n 0 2180.05n {vdd} 2188.00n {vdd} 2188.05n 0
+ 2200.00n 0 2200.05n {vdd} 2208.00n {vdd} 2208.05n 0 2212.00n 0 2212.05n {vdd} 2220.00n {vdd}
+ 2220.05n 0 2228.00n 0 2228.05n {vdd} 2236.00n {vdd} 2236.05n 0 2240.00n 0 2240.05n {vdd} 2252.00n
+ {vdd} 2252.05n 0 2256.00n 0 2256.05n {vdd} 2260.00n {vdd} 2260.05n 0)
VD1    DIN1 0 pwl(0 0 2088.00n 0 2088.05n {vdd} 2104.00n {vdd} 2104.05n 0 2108.00n 0 2108.05n {vdd}
+ 2116.00n {vdd} 2116.05n 0 2128.00n 0 2128.05n {vdd} 2148.00n {vdd} 2148.05n 0 2156.00n 0 2156.05n
+ {vdd} 2164.00n {vdd} 2164.05n 0 2168.00n 0 2168.05n {vdd} 2172.00n {vdd} 2172.05n 0 2208.00n 0
+ 2208.05n {vdd} 2212.00n {vdd} 2212.05n 0 2224.00n 0 2224.05n {vdd} 2228.00n {vdd} 2228.05n 0
+ 2240.00n 0 2240.05n {vdd} 2244.00n {vdd} 2244.05n 0 2252.00n 0 2252.05n {vdd} 2260.00n {vdd}
+ 2260.05n 0)
VD0    DIN0 0 pwl(0 0 2076.00n 0 2076.05n {vdd} 2080.00n {vdd} 2080.05n 0 2084.00n 0 2084.05n {vdd}
+ 2088.00n {vdd} 2088.05n 0 2092.00n 0 2092.05n {vdd} 2104.00n {vdd} 2104.05n 0 2108.00n 0 2108.05n
+ {vdd} 2112.00n {vdd} 2112.05n 0 2116.00n 0 2116.05n {vdd} 2124.00n {vdd} 2124.05n 0 2128.00n 0
+ 2128.05n {vdd} 2136.00n {vdd} 2136.05n 0 2156.00n 0 2156.05n {vdd} 2164.00n {vdd} 2164.05n 0
+ 2168.00n 0 2168.05n {vdd} 2176.00n {vdd} 2176.05n 0 2184.00n 0 2184.05n {vdd} 2192.00n {vdd}
+ 2192.05n 0 2196.00n 0 2196.05n {vdd} 2200.00n {vdd} 2200.05n 0 2208.00n 0 2208.05n {vdd} 2220.00n
+ {vdd} 2220.05n 0 2224.00n 0 2224.05n {vdd} 2232.00n {vdd} 2232.05n 0 2236.00n 0 2236.05n {vdd}
+ 2252.00n {vdd} 2252.05n 0 2260.00n 0 2260.05n {vdd} 2264.00n {vdd})

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) i(vdvdd) i(vavdd) v(dvdd) v(avdd)
tran 20p 2260n 2060n 500p
rusage totcputime

let ioutp = i(vip)
let ioutn = i(vin)
let ivdd = -i(vdvdd)
let ivdda = -i(vavdd)
let vdd = v(dvdd)
let vdda = v(avdd)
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
wrdata power.txt clk cal_done d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn ivdd ivdda vdd vdda
.endc
.end
