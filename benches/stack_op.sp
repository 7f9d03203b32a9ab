stack_op: operating point of a 16 LSB cell on the real bias generator
* ==============================================================================
* stack_op.sp  16 LSB cell stack margins on the real bias
* ==============================================================================
* Margins are VDS - VDsat, with VDsat read from the device probe [vdss].
* The point is taken at the end of a 300 ns transient, so an operating point
* that did not converge cannot pass unnoticed.

* supplies and reference
VDD   VDD  0 {vdd}
VDDA  VDDA 0 {vdda}
IREF  VDDA IREF 20u

* bias
XBIAS IREF VBN VBC VBOC VBK VL VDDA VDD 0 bias

* array, unary cell 1 at trim code 8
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

* saturation probe: a unit with its gate and drain held at VBN and the source
* node by followers reads the array unit's VDsat on the schematic and the
* extraction, and loads neither node
EPGATE PGATE 0 VBN 0 1
EPROBE PROBE 0 U1S 0 1
XPROBE PROBE PGATE 0 0 sg13_hv_nmos w=6u l=1.35u
XT3   U1T3 U1S VDD VBC VDDA VDD 0 trim weight=1
XT2   U1T2 U1S 0   VBC VDDA VDD 0 trim weight=0.5
XT1   U1T1 U1S 0   VBC VDDA VDD 0 trim weight=0.25
XT0   U1T0 U1S 0   VBC VDDA VDD 0 trim weight=0.125

* cell, switched to OUTP
RGP   GPIN GP 100
VGP   GPIN 0 {vdd}
RGN   VL   GN 100
VSEL  SEL  0 0
RCAL  VDD  CAL 1.5k
XCELL U1S GP GN SEL CAL OUTP OUTN VBC VBOC VBK 0 steer n=16

* outputs
ROP   OUTP HOLD 25
VHOLD HOLD 0 1.5
RON   OUTN VDDA 25

.control
set num_threads=1
save v(u1s) v(xcell.vcs) v(xcell.dp) v(xcell.dn) v(outp) v(vl) v(vboc) v(vbc) v(vbn) i(vhold) i(vdd) i(vdda)
save @n.xprobe.nsg13_hv_nmos[vdss] @n.xcell.xcs.nsg13_hv_nmos[vdss]
save @n.xcell.xsp.nsg13_lv_nmos[vdss] @n.xcell.xop.nsg13_hv_nmos[vdss]
tran 1n 300n

* margins
let src  = v(u1s) - @n.xprobe.nsg13_hv_nmos[vdss]
let cas  = v(xcell.vcs) - v(u1s) - @n.xcell.xcs.nsg13_hv_nmos[vdss]
let sw   = v(xcell.dp) - v(xcell.vcs) - @n.xcell.xsp.nsg13_lv_nmos[vdss]
let oc   = v(outp) - v(xcell.dp) - @n.xcell.xop.nsg13_hv_nmos[vdss]
meas tran src_margin_v  find src  at=300n
meas tran cas_margin_v  find cas  at=300n
meas tran sw_margin_v   find sw   at=300n
meas tran oc_margin_v   find oc   at=300n
meas tran vcs_v         find v(xcell.vcs) at=300n
meas tran vcs_early_v   find v(xcell.vcs) at=200n
meas tran vl_v          find v(vl)   at=300n
meas tran vboc_v        find v(vboc) at=300n
meas tran vbc_v         find v(vbc)  at=300n
meas tran vbn_v         find v(vbn)  at=300n
meas tran src_node_v    find v(u1s)  at=300n
meas tran drain_v       find v(xcell.dp) at=300n
meas tran idle_drain_v  find v(xcell.dn) at=300n
meas tran iout_a        find i(vhold) at=300n
meas tran idd_a         find i(vdd)  at=300n
meas tran idda_a        find i(vdda) at=300n

let vcs_drift_v = vcs_v - vcs_early_v
let outp_current_ua = -iout_a * 1e6
let vdd_current_ua = -idd_a * 1e6
let vdda_current_ua = -idda_a * 1e6
echo "src_margin_v = $&src_margin_v"
echo "cas_margin_v = $&cas_margin_v"
echo "sw_margin_v = $&sw_margin_v"
echo "oc_margin_v = $&oc_margin_v"
echo "vcs_v = $&vcs_v"
echo "vcs_drift_v = $&vcs_drift_v"
echo "vl_v = $&vl_v"
echo "vboc_v = $&vboc_v"
echo "vbc_v = $&vbc_v"
echo "vbn_v = $&vbn_v"
echo "src_node_v = $&src_node_v"
echo "drain_v = $&drain_v"
echo "idle_drain_v = $&idle_drain_v"
echo "outp_current_ua = $&outp_current_ua"
echo "vdd_current_ua = $&vdd_current_ua"
echo "vdda_current_ua = $&vdda_current_ua"
.endc

.end
