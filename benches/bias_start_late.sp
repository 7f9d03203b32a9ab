bias_start_late: bias-ready with IREF arriving after the supplies and lost again
* ==============================================================================
* bias_start_late.sp  BRDY with IREF 1 us after the supplies, then removed
* ==============================================================================

.include cells/dac8.sp
.include benches/bias_start.inc

* ------------------------------------------------------------------------------
* Reference 1 us late, removed at 2300 ns
* ------------------------------------------------------------------------------
* The loss comes 200 ns after the latest BRDY rise (ss_cold), and BRDY falls
* only once VBN has decayed to the start-up detector's threshold, up to 390 ns
* later (ff_hot, VDDA 2.97 V).
IIREF  AVDD IREF pwl(0 0 1000n 0 1100n 20u 2300n 20u 2400n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* REF, the 8 LSB binary cell and the first and last unary cells, which the
* first searches compare
save @n.xdac.xcellref.xcs.nsg13_hv_nmos[ids] @n.xdac.xcellb3.xcs.nsg13_hv_nmos[ids]
save @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids] @n.xdac.xcell15.xcs.nsg13_hv_nmos[ids]
save @n.xdac.xready.xts.nsg13_hv_pmos[ids]
save @n.xdac.xready.xla.nsg13_lv_pmos[ids]
save v(xdac.vbn) v(xdac.su) v(xdac.xready.t) v(brdy) v(dvdd)
tran 100p 2800n 0 0.5n

let icell_ref = @n.xdac.xcellref.xcs.nsg13_hv_nmos[ids]
let icell_b3 = @n.xdac.xcellb3.xcs.nsg13_hv_nmos[ids]
let icell_1 = @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids]
let icell_15 = @n.xdac.xcell15.xcs.nsg13_hv_nmos[ids]
let iready_vdda = @n.xdac.xready.xts.nsg13_hv_pmos[ids]
let iready_vdd = @n.xdac.xready.xla.nsg13_lv_pmos[ids]
let vbn = v(xdac.vbn)
let su = v(xdac.su)
let timer = v(xdac.xready.t)
let brdy = v(brdy)
let vdd = v(dvdd)
wrdata bias_start_late.txt icell_ref icell_b3 icell_1 icell_15 iready_vdda iready_vdd vbn su timer brdy vdd
.endc
.end
