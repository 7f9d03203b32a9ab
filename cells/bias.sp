* ==============================================================================
* bias.sp  bias generator for the block benches
* ==============================================================================
* The macro instantiates biasgen itself; this wrapper leaves its detector taps
* SU and PB open, so block benches keep their nine-port instance.

.subckt bias IREF VBN VBC VBOC VBK VL VDDA VDD VSS
xgen  IREF VBN VBC VBOC VBK VL SU PB VDDA VDD VSS biasgen
.ends bias
