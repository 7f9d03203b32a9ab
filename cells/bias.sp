* ==============================================================================
* bias.sp  cascode, keep-alive and low-rail bias from IREF
* ==============================================================================
* Every branch is a mirror of IREF or a replica fed by one. A booster charges
* VBN at start-up. Operating points are at tt (op, stack_op).
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

.subckt bias IREF VBN VBC VBOC VBK VL VDDA VDD VSS

* reference diode
* Two array units, gm/ID 8.2 at L 1.35u, 1.67 uA/um (sweep hv_nmos tt).
* A 2-finger source cascode on VBC holds their drains at the array's 0.3 V,
* so the mirror ratio carries no channel-length error (5.5 % without it).
XR1   YR   IREF VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XR2   YR   IREF VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XRCC  IREF VBC  YR   VSS  sg13_hv_nmos w=12u l=0.5u ng=2

* VBN tap
* VBN is the diode node itself, behind one short rppd. A 10 kohm filter here
* let the charge that calibration couples into the array gates lift VBN by
* 3 mV, which relaxed over 300 ns after CAL_DONE and bowed the ramp.
XRN   IREF VBN  VSS       rppd w=2u l=0.5u
* Start-up
* IREF alone takes 0.5 us to charge the 12 pF of array gates. While VBN is
* below the detector's threshold, the weak pull-up holds SU high and the
* booster charges VBN from VDDA; the detector, one array unit, pulls SU to
* ground near 0.6 V and shuts the booster off with VGS near -0.8 V.
* pull-up of a few uA at full VSG (hand estimate), below the 10 uA of the unit
XUP   SU   VSS  VDDA VDDA sg13_hv_pmos w=0.3u l=10u
XUD   SU   VBN  VSS  VSS  sg13_hv_nmos w=6u  l=1.35u
* long L keeps its current near 0.1 mA (hand estimate; VBN gains 0.46 V in the
* first 100 ns in bias_start), so SU turns it off before VBN overshoots
XUB   VDDA SU   VBN  VSS  sg13_hv_nmos w=1u  l=2u

* PMOS mirror
XM1   PB   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XM2   PB   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
* gm/ID 4.6 at L 1u, 2.7 uA/um (op hv_pmos tt)
XP0   PB   PB   VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2
XP1   VBC  PB   VDDA VDDA sg13_hv_pmos w=16u l=1u ng=4
XP2   VBK  PB   VDDA VDDA sg13_hv_pmos w=4u l=1u
XP3   VBOC PB   VDDA VDDA sg13_hv_pmos w=4u l=1u

* VBC
* Four source-cascode fingers on about 6.8 kohm: the unit drains sit at I x R
* (0.29 to 0.31 V) because the replica has the cell's density and body bias.
* The 40 uA branch charges the cascode gates of the 21 cells at start-up four
* times faster than the first cut's single finger at 10 uA.
XBC   VBC  VBC  YC   VSS  sg13_hv_nmos w=24u l=0.5u ng=4
XRC   YC   VSS  VSS       rppd w=2u l=54u
XCC   VBC  VSS            cap_cmim w=20u l=20u

* VBK
* gm/ID 10.2 at L 2u, 0.68 uA/um (op hv_nmos tt). The cell sinks use 1.5u
* fingers on the same density, so they draw 1/10 of the cell current.
XBK   VBK  VBK  VSS  VSS  sg13_hv_nmos w=16u l=2u ng=16
XCK   VBK  VSS            cap_cmim w=20u l=20u

* VBOC replica stack
* Three units through a 3-finger source cascode set the replica VCS with a
* 2-finger switch (gate and drain at VDD) at 10 uA a finger. The output cascode
* finger is fed 10 uA from above and returns it to VCSR through about 26 kohm.
* The on-switch VDS is then VDsat + 0.10 V at ff_hot, + 0.15 V at tt and
* + 0.19 V at ss_cold (stack_op).
XO1   YS   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XO2   YS   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XO3   YS   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XOC   VCSR VBC  YS   VSS  sg13_hv_nmos w=18u l=0.5u ng=3
XOS   VDD  VDD  VCSR VSS  sg13_lv_nmos w=4u  l=0.3u ng=2
XOO   VBOC VBOC DPR  VSS  sg13_hv_nmos w=6u  l=0.5u
XRS   DPR  VCSR VSS       rppd w=0.5u l=51u
XCO   VBOC VSS            cap_cmim w=20u l=20u

* VL follower
* The follower is a switch replica at 10 uA a finger with its gate an rppd drop
* below VDD, so VL sits 0.14 to 0.16 V below the conducting VCS at every corner.
* A PMOS follower that sinks would need its gate below VSS at ss_cold, where VL
* is 0.37 V and the lv PMOS needs over 0.5 V of VSG. This NMOS follower only
* sources, so the 300 uA sink must exceed the 140 uA that 19 pull-downs dump
* (0.56 pC a step, core_settle tt) when the code toggles every period.
XRL   VDD  GL   VSS       rppd w=0.5u l=35u
XL1   GL   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XLF   VDD  GL   VL   VSS  sg13_lv_nmos w=60u l=0.3u ng=30
XLS   VL   VBN  VSS  VSS  sg13_hv_nmos w=180u l=1.35u ng=30

* VL reservoir
XCL1  VL   VSS            cap_cmim w=70u l=70u
XCL2  VL   VSS            cap_cmim w=70u l=70u
XCL3  VL   VSS            cap_cmim w=70u l=70u
XCL4  VL   VSS            cap_cmim w=70u l=70u
XCL5  VL   VSS            cap_cmim w=70u l=70u
XCL6  VL   VSS            cap_cmim w=70u l=70u
XCL7  VL   VSS            cap_cmim w=70u l=70u

.ends bias
