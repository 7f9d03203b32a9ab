bias_start: bias generator, cells and bias-ready from a supply ramp
* ==============================================================================
* bias_start.sp  cell currents and BRDY after the supplies and IREF come up
* ==============================================================================

.include cells/dac8.sp
.include benches/bias_start.inc

* ------------------------------------------------------------------------------
* Reference with the supplies
* ------------------------------------------------------------------------------
IIREF  AVDD IREF pwl(0 0 100n 20u)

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
* A maximum step of 0.5 ns: with 2 ns the slow and cold start stops with a
* time step too small at the IREF node while the supplies ramp.
tran 100p 1600n 0 0.5n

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
wrdata bias_start.txt icell_ref icell_b3 icell_1 icell_15 iready_vdda iready_vdd vbn su timer brdy vdd
.endc
.end
