bias_start_absent: bias-ready from a supply ramp with no IREF
* ==============================================================================
* bias_start_absent.sp  BRDY after the supplies come up without IREF
* ==============================================================================
* No IREF source is connected, so the start-up boosters hold VBN.

.include cells/dac8.sp
.include benches/bias_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids] @n.xdac.xready.xts.nsg13_hv_pmos[ids]
save @n.xdac.xready.xla.nsg13_lv_pmos[ids]
save v(xdac.vbn) v(xdac.su) v(xdac.xready.t) v(brdy) v(dvdd)
tran 100p 1600n 0 0.5n

let icell_1 = @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids]
let iready_vdda = @n.xdac.xready.xts.nsg13_hv_pmos[ids]
let iready_vdd = @n.xdac.xready.xla.nsg13_lv_pmos[ids]
let vbn = v(xdac.vbn)
let su = v(xdac.su)
let timer = v(xdac.xready.t)
let brdy = v(brdy)
let vdd = v(dvdd)
wrdata bias_start_absent.txt icell_1 iready_vdda iready_vdd vbn su timer brdy vdd
.endc
.end
