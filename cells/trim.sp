* ==============================================================================
* trim.sp  trim source switch into the cell source node
* ==============================================================================
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

.subckt trim D S G VSS

* switch
* Sized for the 2 LSB reference trim (20 uA): about 34 mV drop at ss_cold, scaled
* from 135 mV at W 1u (sweep lv_nmos ss_cold, VGS 0.77 V), 0.7 nA/um off at ff_hot.
XSW D G S VSS sg13_lv_nmos w=4u l=0.13u

.ends trim
