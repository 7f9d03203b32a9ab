* ==============================================================================
* driver.sp  switch driver, clocked latch with raised cross-point
* ==============================================================================
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so they are
* left at 0 here. Figures in the comments are from driver_tr into a 16 LSB steer
* cell with the bias generator's VL (0.55, 0.35, 0.75 V at tt, ss_cold, ff_hot).

.subckt driver D CLK PARK GP GN VL VDD VSS

* ------------------------------------------------------------------------------
* Local inverters
* ------------------------------------------------------------------------------
xckn_n   CKN   CLK   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xckn_p   CKN   CLK   VDD   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xdb_n    DB    D     VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xdb_p    DB    D     VDD   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xpkb_n   PARKB PARK  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xpkb_p   PARKB PARK  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The input PMOS are gated by CLK itself and the input NMOS by CKN, one inverter
* later, so the rising latch node leads the falling one.

* input stage, open while CLK is low
xq_pd    QPD   DB    VDD   VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1
xq_pc    Q     CLK   QPD   VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1
xq_nc    Q     CKN   QND   VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1
xq_nd    QND   DB    VSS   VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1
xqb_pd   QBPD  D     VDD   VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1
xqb_pc   QB    CLK   QBPD  VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1
xqb_nc   QB    CKN   QBND  VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1
xqb_nd   QBND  D     VSS   VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1

* hold stage, closed while CLK is high
xqh_pd   QHP   QB    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xqh_pc   Q     CKN   QHP   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xqh_nc   Q     CLK   QHN   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xqh_nd   QHN   QB    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xqbh_pd  QBHP  Q     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xqbh_pc  QB    CKN   QBHP  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xqbh_nc  QB    CLK   QBHN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xqbh_nd  QBHN  Q     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Predrivers with park
* ------------------------------------------------------------------------------
* NAND2 of the latch node and PARKB. The series NMOS start the rising gate and
* the parallel PMOS the falling one, so their ratio places the cross-point
* (1.140, 1.004 and 1.272 V at tt, ss_cold and ff_hot with 5.4u against 3.2u).
xpp_a    PIN   Q     VDD   VDD  sg13_lv_pmos w=3.2u  l=0.13u ng=1     $ 3.6u dipped VCS 36 mV at ss_cold with 60u pull-downs
xpp_b    PIN   PARKB VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xpn_a    PIN   Q     PNS   VSS  sg13_lv_nmos w=5.4u  l=0.13u ng=2
xpn_b    PNS   PARKB VSS   VSS  sg13_lv_nmos w=5.4u  l=0.13u ng=2
xnp_a    NIN   QB    VDD   VDD  sg13_lv_pmos w=3.2u  l=0.13u ng=1
xnp_b    NIN   PARKB VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xnn_a    NIN   QB    NNS   VSS  sg13_lv_nmos w=5.4u  l=0.13u ng=2
xnn_b    NNS   PARKB VSS   VSS  sg13_lv_nmos w=5.4u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Output stages, VDD high and VL low
* ------------------------------------------------------------------------------
* The pull-down sees only VDD - VL of gate drive, with its source lifted above
* the body, and is wider than the 32u switch. L is 0.3u because the lv
* threshold drops with length. At VGS 0.6 V it carries 29 uA/um at L 0.26u
* against 12 uA/um at L 0.13u (gmid lv_nmos ss_cold), and with VSB 0.48 V
* 8.3 uA/um at L 0.3u against 1.4 uA/um at L 0.13u (id sweep ss_cold).
xgp_p    GP    PIN   VDD   VDD  sg13_lv_pmos w=16u   l=0.13u ng=6     $ rise 62 to 124 ps; wider lifts VCS at ff_hot
xgp_n    GP    PIN   VL    VSS  sg13_lv_nmos w=54u   l=0.3u  ng=18    $ fall 241 to 263 ps (driver_tr)
xgn_p    GN    NIN   VDD   VDD  sg13_lv_pmos w=16u   l=0.13u ng=6
xgn_n    GN    NIN   VL    VSS  sg13_lv_nmos w=54u   l=0.3u  ng=18

* ------------------------------------------------------------------------------
* Fast pull-downs to VSS
* ------------------------------------------------------------------------------
* The pull-down to VL conducts only once its gate passes VL plus a threshold
* raised by body effect, 83 % of VDD at ff_hot against 74 % at ss_cold, so on
* its own the falling gate left VDD last at ff_hot and the gates crossed at VDD
* (VCS +56 mV). This path starts at an ordinary threshold, as the pull-up does,
* and the cross-point stays 48 to 76 mV below VDD at every corner (VCS +12 and
* -21 mV at tt, +3 and -27 mV at ss_cold, +23 and -19 mV at ff_hot). The PMOS
* with its gate on VL lets go near VL + |Vtp|, and the pull-down to VL sets the
* low level.
xgp_f    GPF   PIN   VSS   VSS  sg13_lv_nmos w=10u   l=0.13u ng=2     $ with the PMOS below, VCS rise 23 mV at ff_hot
xgp_s    GPF   VL    GP    VDD  sg13_lv_pmos w=9u    l=0.13u ng=3     $ 12u with an 8u NMOS dipped VCS 29 mV at ss_cold
xgn_f    GNF   NIN   VSS   VSS  sg13_lv_nmos w=10u   l=0.13u ng=2
xgn_s    GNF   VL    GN    VDD  sg13_lv_pmos w=9u    l=0.13u ng=3

* ------------------------------------------------------------------------------
* Miller neutralisation
* ------------------------------------------------------------------------------
* The rising predriver output kicks the high switch gate up through the output
* stage overlap before the gate falls, and VCS follows it as a source follower
* (+130 mV at tt without these). Each 51 fF MIM couples the opposite predriver,
* which falls at the same time, onto the gate to cancel the kick.
xcgn     GN    PIN   cap_cmim w=5.8u l=5.8u
xcgp     GP    NIN   cap_cmim w=5.8u l=5.8u

.ends driver
