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
VD7    DIN7 0 pwl(0 {vdd} 2576.00n {vdd} 2576.05n 0 2596.00n 0 2596.05n {vdd} 2620.00n {vdd}
+ 2620.05n 0 2640.00n 0 2640.05n {vdd} 2664.00n {vdd} 2664.05n 0 2684.00n 0 2684.05n {vdd} 2708.00n
+ {vdd} 2708.05n 0 2728.00n 0 2728.05n {vdd})
VD6    DIN6 0 pwl(0 0 2556.00n 0 2556.05n {vdd} 2572.00n {vdd} 2572.05n 0 2576.00n 0 2576.05n {vdd}
+ 2580.00n {vdd} 2580.05n 0 2592.00n 0 2592.05n {vdd} 2596.00n {vdd} 2596.05n 0 2600.00n 0 2600.05n
+ {vdd} 2616.00n {vdd} 2616.05n 0 2620.00n 0 2620.05n {vdd} 2624.00n {vdd} 2624.05n 0 2636.00n 0
+ 2636.05n {vdd} 2640.00n {vdd} 2640.05n 0 2644.00n 0 2644.05n {vdd} 2660.00n {vdd} 2660.05n 0
+ 2664.00n 0 2664.05n {vdd} 2668.00n {vdd} 2668.05n 0 2680.00n 0 2680.05n {vdd} 2684.00n {vdd}
+ 2684.05n 0 2688.00n 0 2688.05n {vdd} 2704.00n {vdd} 2704.05n 0 2724.00n 0 2724.05n {vdd} 2728.00n
+ {vdd} 2728.05n 0 2732.00n 0 2732.05n {vdd})
VD5    DIN5 0 pwl(0 0 2560.00n 0 2560.05n {vdd} 2568.00n {vdd} 2568.05n 0 2604.00n 0 2604.05n {vdd}
+ 2612.00n {vdd} 2612.05n 0 2648.00n 0 2648.05n {vdd} 2656.00n {vdd} 2656.05n 0 2692.00n 0 2692.05n
+ {vdd} 2700.00n {vdd} 2700.05n 0 2708.00n 0 2708.05n {vdd} 2712.00n {vdd} 2712.05n 0 2728.00n 0
+ 2728.05n {vdd} 2744.00n {vdd})
VD4    DIN4 0 pwl(0 0 2560.00n 0 2560.05n {vdd} 2584.00n {vdd} 2584.05n 0 2604.00n 0 2604.05n {vdd}
+ 2620.00n {vdd} 2620.05n 0 2624.00n 0 2624.05n {vdd} 2628.00n {vdd} 2628.05n 0 2632.00n 0 2632.05n
+ {vdd} 2636.00n {vdd} 2636.05n 0 2640.00n 0 2640.05n {vdd} 2660.00n {vdd} 2660.05n 0 2668.00n 0
+ 2668.05n {vdd} 2672.00n {vdd} 2672.05n 0 2676.00n 0 2676.05n {vdd} 2700.00n {vdd} 2700.05n 0
+ 2708.00n 0 2708.05n {vdd} 2712.00n {vdd} 2712.05n 0 2720.00n 0 2720.05n {vdd} 2728.00n {vdd}
+ 2728.05n 0 2736.00n 0 2736.05n {vdd} 2744.00n {vdd})
VD3    DIN3 0 pwl(0 0 2564.00n 0 2564.05n {vdd} 2576.00n {vdd} 2576.05n 0 2580.00n 0 2580.05n {vdd}
+ 2584.00n {vdd} 2584.05n 0 2588.00n 0 2588.05n {vdd} 2592.00n {vdd} 2592.05n 0 2596.00n 0 2596.05n
+ {vdd} 2612.00n {vdd} 2612.05n 0 2620.00n 0 2620.05n {vdd} 2624.00n {vdd} 2624.05n 0 2636.00n 0
+ 2636.05n {vdd} 2640.00n {vdd} 2640.05n 0 2648.00n 0 2648.05n {vdd} 2656.00n {vdd} 2656.05n 0
+ 2660.00n 0 2660.05n {vdd} 2664.00n {vdd} 2664.05n 0 2676.00n 0 2676.05n {vdd} 2680.00n {vdd}
+ 2680.05n 0 2684.00n 0 2684.05n {vdd} 2696.00n {vdd} 2696.05n 0 2700.00n 0 2700.05n {vdd} 2704.00n
+ {vdd} 2704.05n 0 2708.00n 0 2708.05n {vdd} 2716.00n {vdd} 2716.05n 0 2720.00n 0 2720.05n {vdd}
+ 2728.00n {vdd} 2728.05n 0 2736.00n 0 2736.05n {vdd} 2740.00n {vdd} 2740.05n 0)
VD2    DIN2 0 pwl(0 0 2556.00n 0 2556.05n {vdd} 2580.00n {vdd} 2580.05n 0 2588.00n 0 2588.05n {vdd}
+ 2592.00n {vdd} 2592.05n 0 2600.00n 0 2600.05n {vdd} 2604.00n {vdd} 2604.05n 0 2612.00n 0 2612.05n
+ {vdd} 2628.00n {vdd} 2628.05n 0 2632.00n 0 2632.05n {vdd} 2636.00n {vdd} 2636.05n 0 2644.00n 0
+ 2644.05n {vdd} 2648.00n {vdd} 2648.05n 0 2660.00n 0 2660.05n {vdd} 2668.00n {vdd} 2668.05n 0
+ 2680.00n 0 2680.05n {vdd} 2688.00n {vdd} 2688.05n 0 2692.00n 0 2692.05n {vdd} 2700.00n {vdd}
+ 2700.05n 0 2708.00n 0 2708.05n {vdd} 2716.00n {vdd} 2716.05n 0 2720.00n 0 2720.05n {vdd} 2732.00n
+ {vdd} 2732.05n 0 2736.00n 0 2736.05n {vdd} 2740.00n {vdd} 2740.05n 0)
VD1    DIN1 0 pwl(0 0 2568.00n 0 2568.05n {vdd} 2584.00n {vdd} 2584.05n 0 2588.00n 0 2588.05n {vdd}
+ 2596.00n {vdd} 2596.05n 0 2608.00n 0 2608.05n {vdd} 2628.00n {vdd} 2628.05n 0 2636.00n 0 2636.05n
+ {vdd} 2644.00n {vdd} 2644.05n 0 2648.00n 0 2648.05n {vdd} 2652.00n {vdd} 2652.05n 0 2688.00n 0
+ 2688.05n {vdd} 2692.00n {vdd} 2692.05n 0 2704.00n 0 2704.05n {vdd} 2708.00n {vdd} 2708.05n 0
+ 2720.00n 0 2720.05n {vdd} 2724.00n {vdd} 2724.05n 0 2732.00n 0 2732.05n {vdd} 2740.00n {vdd}
+ 2740.05n 0)
VD0    DIN0 0 pwl(0 0 2556.00n 0 2556.05n {vdd} 2560.00n {vdd} 2560.05n 0 2564.00n 0 2564.05n {vdd}
+ 2568.00n {vdd} 2568.05n 0 2572.00n 0 2572.05n {vdd} 2584.00n {vdd} 2584.05n 0 2588.00n 0 2588.05n
+ {vdd} 2592.00n {vdd} 2592.05n 0 2596.00n 0 2596.05n {vdd} 2604.00n {vdd} 2604.05n 0 2608.00n 0
+ 2608.05n {vdd} 2616.00n {vdd} 2616.05n 0 2636.00n 0 2636.05n {vdd} 2644.00n {vdd} 2644.05n 0
+ 2648.00n 0 2648.05n {vdd} 2656.00n {vdd} 2656.05n 0 2664.00n 0 2664.05n {vdd} 2672.00n {vdd}
+ 2672.05n 0 2676.00n 0 2676.05n {vdd} 2680.00n {vdd} 2680.05n 0 2688.00n 0 2688.05n {vdd} 2700.00n
+ {vdd} 2700.05n 0 2704.00n 0 2704.05n {vdd} 2712.00n {vdd} 2712.05n 0 2716.00n 0 2716.05n {vdd}
+ 2732.00n {vdd} 2732.05n 0 2740.00n 0 2740.05n {vdd} 2744.00n {vdd})

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) i(vdvdd) i(vavdd) v(dvdd) v(avdd)
tran 20p 2740n 2540n 500p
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
