* ==============================================================================
* trim.sp  trim source steered to the cell or to its dump
* ==============================================================================
* The trim current is steered, never switched off, so its source stays
* saturated and its gate charge on VBN does not move with the code. Figures
* are from trim_step at tt, ss_cold and ff_hot.
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

.subckt trim D S G VBC VDDA VDD VSS weight=1

* local complement
XIN   N1   G    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XIP   N1   G    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u

* switch gate drivers
* Weak pull-ups rise in 0.16 to 0.21 ns and long pull-downs fall in 0.49 to
* 0.57 ns, so the gates cross at 0.64 to 1.09 V. D then dips at most 0.11 V
* while the pair turns over and the trim source stays saturated. The slow
* edges also spread the switch charge, which reaches VBN through the unit
* drains on S.
XGSN  GS   N1   VSS  VSS  sg13_lv_nmos w=0.15u l=2u
XGSP  GS   N1   VDD  VDD  sg13_lv_pmos w=0.2u  l=0.25u
XGBN  GB   G    VSS  VSS  sg13_lv_nmos w=0.15u l=2u
XGBP  GB   G    VDD  VDD  sg13_lv_pmos w=0.2u  l=0.25u

* steering pair
* 2 um a LSB drops 5 to 17 mV, taken from the trim source's own margin, and
* keeps the charge on S small. Both are equal, so their channel charges
* cancel on D.
XSW   D    GS   S    VSS  sg13_lv_nmos w={2u*weight} l=0.13u
XDS   D    GB   X    VSS  sg13_lv_nmos w={2u*weight} l=0.13u

* dump cascode
* Half the source cascode's width a LSB at its L, because the higher VDS to
* VDDA lowers VGS: X sits 4 to 35 mV above the cell's source node.
XDC   VDDA VBC  X    VSS  sg13_hv_nmos w={3u*weight} l=0.5u

.ends trim
