decoder_tr: decoder into 19 driver inputs, codes toggling every line
* ==============================================================================
* decoder_tr.sp  decoder settling from the CLK rise
* ==============================================================================

* VL per corner, as the bias generator gives it (bias op at each corner).
.param vl  = {vdd < 1.14 ? 0.35 : (vdd > 1.26 ? 0.75 : 0.55)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vvl    vlsrc 0     {vl}
rvl    vlsrc vl    1
cvl    vl    0     50p

* ------------------------------------------------------------------------------
* Clock, reset and data
* ------------------------------------------------------------------------------
* CLK rises at 2 ns + 4 ns n. Code n is applied at 0.5 ns + 4 ns n, while CLK
* is low, and is registered on the next rise.
vclk   clksrc  0 pulse(0 {vdd} 2n 60p 60p 1.94n 4n)
rclk   clksrc  clk 100
vrst   rstsrc  0 pwl(0 0 1n 0 1.06n {vdd})
rrst   rstsrc  rstn 100
vpark  park    0 0
* data codes, in order: 0 255 0 90 165 60 195 150
vd7    dsrc7 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 16.50n 0 16.56n {vdd} 20.50n {vdd} 20.56n 0 24.50n 0 24.56n {vdd})
rd7    dsrc7 d7 100
vd6    dsrc6 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 12.50n 0 12.56n {vdd} 16.50n {vdd} 16.56n 0 24.50n 0 24.56n {vdd} 28.50n {vdd} 28.56n 0)
rd6    dsrc6 d6 100
vd5    dsrc5 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 16.50n 0 16.56n {vdd} 24.50n {vdd} 24.56n 0)
rd5    dsrc5 d5 100
vd4    dsrc4 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 12.50n 0 12.56n {vdd} 16.50n {vdd} 16.56n 0 20.50n 0 20.56n {vdd} 24.50n {vdd} 24.56n 0 28.50n 0 28.56n {vdd})
rd4    dsrc4 d4 100
vd3    dsrc3 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 12.50n 0 12.56n {vdd} 16.50n {vdd} 16.56n 0 20.50n 0 20.56n {vdd} 24.50n {vdd} 24.56n 0)
rd3    dsrc3 d3 100
vd2    dsrc2 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 16.50n 0 16.56n {vdd} 24.50n {vdd} 24.56n 0 28.50n 0 28.56n {vdd})
rd2    dsrc2 d2 100
vd1    dsrc1 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 12.50n 0 12.56n {vdd} 16.50n {vdd} 16.56n 0 24.50n 0 24.56n {vdd})
rd1    dsrc1 d1 100
vd0    dsrc0 0 pwl(0 0 4.50n 0 4.56n {vdd} 8.50n {vdd} 8.56n 0 16.50n 0 16.56n {vdd} 20.50n {vdd} 20.56n 0 24.50n 0 24.56n {vdd} 28.50n {vdd} 28.56n 0)
rd0    dsrc0 d0 100

* ------------------------------------------------------------------------------
* Decoder and its 19 drivers
* ------------------------------------------------------------------------------
* Driver outputs are left open because only their D inputs load the decoder.
xdut d7 d6 d5 d4 d3 d2 d1 d0 clk rstn
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ b3 b2 b1 b0 vdd 0 decoder
xdrv_u1   u1   clk park gp_u1   gn_u1   vl vdd 0 driver
xdrv_u2   u2   clk park gp_u2   gn_u2   vl vdd 0 driver
xdrv_u3   u3   clk park gp_u3   gn_u3   vl vdd 0 driver
xdrv_u4   u4   clk park gp_u4   gn_u4   vl vdd 0 driver
xdrv_u5   u5   clk park gp_u5   gn_u5   vl vdd 0 driver
xdrv_u6   u6   clk park gp_u6   gn_u6   vl vdd 0 driver
xdrv_u7   u7   clk park gp_u7   gn_u7   vl vdd 0 driver
xdrv_u8   u8   clk park gp_u8   gn_u8   vl vdd 0 driver
xdrv_u9   u9   clk park gp_u9   gn_u9   vl vdd 0 driver
xdrv_u10  u10  clk park gp_u10  gn_u10  vl vdd 0 driver
xdrv_u11  u11  clk park gp_u11  gn_u11  vl vdd 0 driver
xdrv_u12  u12  clk park gp_u12  gn_u12  vl vdd 0 driver
xdrv_u13  u13  clk park gp_u13  gn_u13  vl vdd 0 driver
xdrv_u14  u14  clk park gp_u14  gn_u14  vl vdd 0 driver
xdrv_u15  u15  clk park gp_u15  gn_u15  vl vdd 0 driver
xdrv_b3   b3   clk park gp_b3   gn_b3   vl vdd 0 driver
xdrv_b2   b2   clk park gp_b2   gn_b2   vl vdd 0 driver
xdrv_b1   b1   clk park gp_b1   gn_b1   vl vdd 0 driver
xdrv_b0   b0   clk park gp_b0   gn_b0   vl vdd 0 driver

.control
set num_threads=1
save clk u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 b3 b2 b1 b0
tran 5p 34n

* ------------------------------------------------------------------------------
* Settling and function
* ------------------------------------------------------------------------------
* An output settles at its last sample on the wrong side of VDD/2 after the
* registering rise. A wrong level in the last 50 ps before the next rise is an
* error.
let thr = 0.5*vecmax(v(clk))
let codes = vector(8)
let codes[0] = 0
let codes[1] = 255
let codes[2] = 0
let codes[3] = 90
let codes[4] = 165
let codes[5] = 60
let codes[6] = 195
let codes[7] = 150
let worst = 0
let errors = 0
let n = 0
repeat 8
  let tedge = 2e-9 + 4e-9*n
  let tend = tedge + 4e-9 - 50e-12
  let inwin = (time ge tedge) and (time le tend)
  let atend = (time ge tend - 50e-12) and (time le tend)
  let code = codes[n]
  let msb = floor(code/16)
  let want = msb ge 1
  let wrong = ((v(u1) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 2
  let wrong = ((v(u2) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 3
  let wrong = ((v(u3) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 4
  let wrong = ((v(u4) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 5
  let wrong = ((v(u5) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 6
  let wrong = ((v(u6) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 7
  let wrong = ((v(u7) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 8
  let wrong = ((v(u8) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 9
  let wrong = ((v(u9) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 10
  let wrong = ((v(u10) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 11
  let wrong = ((v(u11) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 12
  let wrong = ((v(u12) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 13
  let wrong = ((v(u13) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 14
  let wrong = ((v(u14) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = msb ge 15
  let wrong = ((v(u15) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = floor(code/8) - 2*floor(code/16)
  let wrong = ((v(b3) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = floor(code/4) - 2*floor(code/8)
  let wrong = ((v(b2) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = floor(code/2) - 2*floor(code/4)
  let wrong = ((v(b1) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let want = floor(code/1) - 2*floor(code/2)
  let wrong = ((v(b0) gt thr) ne want) and inwin
  let late = vecmax(wrong*(time - tedge))
  let worst = (late gt worst)*late + (late le worst)*worst
  let errors = errors + vecmax(wrong and atend)
  let n = n + 1
end
let dec_delay_ns = 1e9*worst
let dec_errors = errors
print dec_delay_ns
print dec_errors
.endc

.end
