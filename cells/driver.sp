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
* the parallel PMOS the falling one, so their ratio places the cross-point:
* 1.18, 0.99, 1.32 V at tt, ss_cold, ff_hot with 5u against 4u.
xpp_a    PIN   Q     VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xpp_b    PIN   PARKB VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xpn_a    PIN   Q     PNS   VSS  sg13_lv_nmos w=5u    l=0.13u ng=2
xpn_b    PNS   PARKB VSS   VSS  sg13_lv_nmos w=5u    l=0.13u ng=2
xnp_a    NIN   QB    VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xnp_b    NIN   PARKB VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
xnn_a    NIN   QB    NNS   VSS  sg13_lv_nmos w=5u    l=0.13u ng=2
xnn_b    NNS   PARKB VSS   VSS  sg13_lv_nmos w=5u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Output stages, VDD high and VL low
* ------------------------------------------------------------------------------
* The pull-down sees only VDD - VL of gate drive, with its source lifted above
* the body, and is wider than the 32u switch. L is 0.3u because the lv
* threshold drops with length. At VGS 0.6 V it carries 29 uA/um at L 0.26u
* against 12 uA/um at L 0.13u (gmid lv_nmos ss_cold), and with VSB 0.48 V
* 8.3 uA/um at L 0.3u against 1.4 uA/um at L 0.13u (id sweep ss_cold).
xgp_p    GP    PIN   VDD   VDD  sg13_lv_pmos w=20u   l=0.13u ng=7
xgp_n    GP    PIN   VL    VSS  sg13_lv_nmos w=48u   l=0.3u  ng=16
xgn_p    GN    NIN   VDD   VDD  sg13_lv_pmos w=20u   l=0.13u ng=7
xgn_n    GN    NIN   VL    VSS  sg13_lv_nmos w=48u   l=0.3u  ng=16

* ------------------------------------------------------------------------------
* Miller neutralisation
* ------------------------------------------------------------------------------
* The rising predriver output kicks the high switch gate up through the output
* stage overlap before the gate falls, and VCS follows it as a source follower
* (+130 mV at tt without these). Each 46 fF MIM couples the opposite predriver,
* which falls at the same time, onto the gate to cancel the kick (VCS +43 mV
* and -15 mV at tt, -30 mV at ss_cold, +56 mV at ff_hot).
xcgn     GN    PIN   cap_cmim w=5.5u l=5.5u
xcgp     GP    NIN   cap_cmim w=5.5u l=5.5u

.ends driver
