bias_start: bias generator and cells from a supply ramp
* ==============================================================================
* bias_start.sp  cell currents after the supplies and IREF come up
* ==============================================================================
* Both supplies and IREF ramp from zero in 100 ns with every control port at
* its reset level, as the sequencer holds them while it waits. The record holds
* the currents of the cells that the first searches compare: REF, the 8 LSB
* binary cell and the first and last unary cells.

.include cells/dac8.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDVDD  DVDD 0 pwl(0 0 100n {vdd})
VAVDD  AVDD 0 pwl(0 0 100n {vdda})
IIREF  AVDD IREF pwl(0 0 100n 20u)
RIREF  AVDD IREF 10Meg

* ------------------------------------------------------------------------------
* Clock and data held low through 50 ohm
* ------------------------------------------------------------------------------
VLOW   LOWSRC 0 0
RCLK   LOWSRC CLK 50
RDATA  LOWSRC DLOW 50

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
RLP    AVDD OUTP 25
CLP    OUTP 0 1p
RLN    AVDD OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Macro with its control ports at their reset levels
* ------------------------------------------------------------------------------
* Trims at code 8 (REF at 16), nothing selected or parked, comparator off.
XDAC   CLK DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW 0 IREF OUTP OUTN
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0 DVDD 0 0 0
+ DVDD 0 0 0 0 0 0 CMPOUT AVDD DVDD 0 dac8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xdac.xcellref.xcs.nsg13_hv_nmos[ids] @n.xdac.xcellb3.xcs.nsg13_hv_nmos[ids]
save @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids] @n.xdac.xcell15.xcs.nsg13_hv_nmos[ids]
save v(xdac.vbn) v(xdac.vbc)
* A maximum step of 0.5 ns: with 2 ns the slow and cold start stops with a
* time step too small at the IREF node while the supplies ramp.
tran 100p 1500n 0 0.5n

let icell_ref = @n.xdac.xcellref.xcs.nsg13_hv_nmos[ids]
let icell_b3 = @n.xdac.xcellb3.xcs.nsg13_hv_nmos[ids]
let icell_1 = @n.xdac.xcell1.xcs.nsg13_hv_nmos[ids]
let icell_15 = @n.xdac.xcell15.xcs.nsg13_hv_nmos[ids]
let vbn = v(xdac.vbn)
let vbc = v(xdac.vbc)
wrdata bias_start.txt icell_ref icell_b3 icell_1 icell_15 vbn vbc
.endc
.end
