* ==============================================================================
* driver.sp  switch driver, clocked latch with raised cross-point
* ==============================================================================
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so they are
* left at 0 here.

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
* later. The rising latch node therefore leads the falling one, which starts
* the raised cross-point.

* input stage, open while CLK is low
xq_pd    QPD   DB    VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
xq_pc    Q     CLK   QPD   VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
xq_nc    Q     CKN   QND   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
xq_nd    QND   DB    VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
xqb_pd   QBPD  D     VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
xqb_pc   QB    CLK   QBPD  VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
xqb_nc   QB    CKN   QBND  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
xqb_nd   QBND  D     VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1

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
* NAND2 of the latch node and PARKB. The series NMOS set when the rising gate
* starts and the parallel PMOS when the falling gate starts, so their ratio
* places the cross-point. Near 0.45 V above VCS at all three corners with
* 1.5u against 3u (driver_tr tt, ss_cold, ff_hot).
xpp_a    PIN   Q     VDD   VDD  sg13_lv_pmos w=3.0u  l=0.13u ng=2
xpp_b    PIN   PARKB VDD   VDD  sg13_lv_pmos w=3.0u  l=0.13u ng=2
xpn_a    PIN   Q     PNS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=2
xpn_b    PNS   PARKB VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=2
xnp_a    NIN   QB    VDD   VDD  sg13_lv_pmos w=3.0u  l=0.13u ng=2
xnp_b    NIN   PARKB VDD   VDD  sg13_lv_pmos w=3.0u  l=0.13u ng=2
xnn_a    NIN   QB    NNS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=2
xnn_b    NNS   PARKB VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Output stages, VDD high and VL low
* ------------------------------------------------------------------------------
* The pull-down sees only VDD - VL of gate drive, with its source lifted above
* the body. L is 0.3u because the lv threshold drops with length: at VGS 0.6 V,
* VSB 0.48 V it carries 8.3 uA/um at L 0.3u against 1.4 uA/um at L 0.13u
* (id sweep ss_cold). At L 0.13u the switch gate took 650 ps to fall at ss_cold
* (driver_tr ss_cold).
xgp_p    GP    PIN   VDD   VDD  sg13_lv_pmos w=6.0u  l=0.13u ng=4
xgp_n    GP    PIN   VL    VSS  sg13_lv_nmos w=6.0u  l=0.3u  ng=4
xgn_p    GN    NIN   VDD   VDD  sg13_lv_pmos w=6.0u  l=0.13u ng=4
xgn_n    GN    NIN   VL    VSS  sg13_lv_nmos w=6.0u  l=0.3u  ng=4

.ends driver
