cell_switch: one 16 LSB cell switched full scale by its driver
* ==============================================================================
* cell_switch.sp  idle switch drain and settling of one driven cell
* ==============================================================================
* The cell is switched to OUTP at the CLK fall near 4 ns and back to OUTN 40 ns
* later, twice. D changes while CLK is high, as the decoder hands it over. The
* cell's band is 0.5 LSB (5 uA single-ended, 10 uA differential).

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VDDA  VDDA 0 {vdda}
IREF  VDDA IREF 20u
RIREF VDDA IREF 10Meg

XBIAS IREF VBN VBC VBOC VBK VL VDDA VDD 0 bias

* ------------------------------------------------------------------------------
* Array, unary cell 1 at trim code 8
* ------------------------------------------------------------------------------
XARRAY
+ U1S U1T3 U1T2 U1T1 U1T0 SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE SPARE
+ SPARE SPARE SPARE SPARE SPARE SPARE
+ VBN 0 csarray
VSPARE SPARE 0 0.3

XT3   U1T3 U1S VDD VBC VDDA VDD 0 trim weight=1
XT2   U1T2 U1S 0   VBC VDDA VDD 0 trim weight=0.5
XT1   U1T1 U1S 0   VBC VDDA VDD 0 trim weight=0.25
XT0   U1T0 U1S 0   VBC VDDA VDD 0 trim weight=0.125

* ------------------------------------------------------------------------------
* Clock and data, 50 ps edges through 100 ohm
* ------------------------------------------------------------------------------
VCLK  CLKSRC 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
RCLK  CLKSRC CLK 100
VD    DSRC 0 pwl(0 0 3n 0 3.05n {vdd} 43n {vdd} 43.05n 0
+ 83n 0 83.05n {vdd} 123n {vdd} 123.05n 0)
RD    DSRC D 100
VPARK PARK 0 0

* ------------------------------------------------------------------------------
* Driver, cell and loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
XDRV  D CLK PARK GP GN VL VDD 0 driver
VSEL  SEL 0 0
RCAL  VDD CAL 1.5k
XCELL U1S GP GN SEL CAL OUTP OUTN VBC VBOC VBK 0 steer n=16

VMP   VDDA MP 0
RP    MP   OUTP 25
CP    OUTP VDDA 1p
VMN   VDDA MN 0
RN    MN   OUTN 25
CN    OUTN VDDA 1p

.control
set num_threads=1
save v(clk) v(xcell.dp) v(xcell.dn) v(xcell.vcs) v(vboc) v(vl) i(vmp) i(vmn)
tran 5p 165n 0 0.2n

let dp = v(xcell.dp)
let dn = v(xcell.dn)
let idle = (dp gt dn) * dp + (dp le dn) * dn
let idiff = i(vmp) - i(vmn)

* launching CLK falls: the cell turns to OUTP at t1 and t3, to OUTN at t2 and t4
meas tran t1 when v(clk)=0.6 fall=1 td=4n
meas tran t2 when v(clk)=0.6 fall=1 td=44n
meas tran t3 when v(clk)=0.6 fall=1 td=84n
meas tran t4 when v(clk)=0.6 fall=1 td=124n

* idle drain: transient maximum after the first launch, and static levels
meas tran vdrain_idle_max_v max idle from=t1 to=165n
meas tran idle_n_static avg dn from=t2-2n to=t2
meas tran idle_p_static avg dp from=t3-2n to=t3
meas tran drain_on_static avg dp from=t2-2n to=t2
meas tran vboc_v avg v(vboc) from=t2-2n to=t2

* levels of the last 2 ns of the holds launched at t3 and t4
meas tran lvl_a avg idiff from=t4-2n to=t4
meas tran lvl_b avg idiff from=163n to=165n
meas tran lvp_a avg i(vmp) from=t4-2n to=t4
meas tran lvp_b avg i(vmp) from=163n to=165n
meas tran lvn_a avg i(vmn) from=t4-2n to=t4
meas tran lvn_b avg i(vmn) from=163n to=165n

* last exit from the band after each launch
let ed_a = (abs(idiff - lvl_a) gt 10u) * (time ge t3) * (time le t4)
let ep_a = (abs(i(vmp) - lvp_a) gt 5u) * (time ge t3) * (time le t4)
let en_a = (abs(i(vmn) - lvn_a) gt 5u) * (time ge t3) * (time le t4)
let ed_b = (abs(idiff - lvl_b) gt 10u) * (time ge t4)
let ep_b = (abs(i(vmp) - lvp_b) gt 5u) * (time ge t4)
let en_b = (abs(i(vmn) - lvn_b) gt 5u) * (time ge t4)
let settle_a_ns = (max(max(vecmax(ed_a * time), vecmax(ep_a * time)), vecmax(en_a * time)) - t3) * 1e9
let settle_b_ns = (max(max(vecmax(ed_b * time), vecmax(ep_b * time)), vecmax(en_b * time)) - t4) * 1e9
let settle_ns = max(settle_a_ns, settle_b_ns)
let idle_drain_static_v = max(idle_n_static, idle_p_static)
let cell_step_ua = abs(lvl_a - lvl_b) * 1e6 / 2
let idle_kick_mv = (vdrain_idle_max_v - idle_drain_static_v) * 1e3
echo "vdrain_idle_max_v = $&vdrain_idle_max_v"
echo "idle_drain_static_v = $&idle_drain_static_v"
echo "idle_kick_mv = $&idle_kick_mv"
echo "drain_on_v = $&drain_on_static"
echo "cell_step_ua = $&cell_step_ua"
echo "settle_a_ns = $&settle_a_ns"
echo "settle_b_ns = $&settle_b_ns"
echo "settle_ns = $&settle_ns"
.endc

.end
