* ==============================================================================
* ready.sp  bias-ready detector with its VDD-side output
* ==============================================================================
* SU is the bias generator's start-up detector node: high while the boosters
* run or IREF is absent, near VSS once IREF passes about half its value. PB
* is the gate of its PMOS mirror. Both are gates only here, so no current of
* the bias generator changes. Figures are from bias_start.
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

.subckt ready SU PB BRDY VDDA VDD VSS

* timer
* 1/16 of the PB diode, about 1.4 uA from IREF, charges the MIM while SU is
* low. SU high holds the timer at VSS, and the reset is long so that a short
* lift of SU only bleeds the timer instead of clearing it.
XTS   T    PB   VDDA VDDA sg13_hv_pmos w=1u   l=2u
XTR   T    SU   VSS  VSS  sg13_hv_nmos w=0.5u l=1u
* 1.35 pF sets 0.70 to 0.98 us from SU falling to BRDY, against a settling
* tail of at most 0.43 us after SU falls (ff_hot, VDDA 2.97 V)
XTC   T    VSS            cap_cmim w=30u l=30u

* level shift to VDD
* BRDY rises with T at 0.79 to 0.89 V, where the pull-down meets the load.
* The hysteresis leg joins once BRDY is high and lowers the trip point, so
* noise on T cannot toggle BRDY. It is an NMOS so that its gate loads BRDY
* towards VSS: a PMOS load gated by BRDY coupled it to VDD and let BRDY follow
* a 100 ns ramp to 0.36 V.
* hv, since T swings to VDDA. Narrow, so that the 1.1 to 1.8 uA load holds X
* up until T is well past threshold: DC trip at T 0.75 to 0.85 V (tt, ss_cold,
* ff_hot, the level shift alone with T swept), where the timer is still
* charging steeply, so the 1.35 pF and not this device sets the delay
XPD   X    T    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
* twice XPD's width: with BRDY high the DC trip falls by 80 to 105 mV, to
* 0.64 to 0.77 V (same sweep)
XPH   X    T    H    VSS  sg13_hv_nmos w=1u   l=1u
* lv, gated by BRDY at VDD; it only switches the hysteresis leg in and adds
* its small gate to BRDY's load
XFB   H    BRDY VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u
* 1.1 to 1.8 uA from VDD, drawn only while BRDY is high
XLA   X    VSS  VDD  VDD  sg13_lv_pmos w=0.15u l=4u
* 54 fF, about ten times the other capacitance of X (estimate), so X follows
* VDD up a fast ramp and the inverter holds BRDY low
XCX   VDD  X              cap_cmim w=6u l=6u

* output
XINV  BRDY X    VDD  VSS  sg13g2_inv_1

.ends ready
