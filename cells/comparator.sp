* ==============================================================================
* comparator.sp  calibration comparator, preamp and StrongARM
* ==============================================================================
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so they are
* left at 0 here.

.subckt comparator CALA CALB CLKC EN OUT VDD VSS

* sense resistors
xrsa     VDD   CALA  VSS  rppd w=2.2u l=12.6u                             $ 1.51 k typ, 1.65 k wcs -40 C, 28 um2
xrsb     VDD   CALB  VSS  rppd w=2.2u l=12.6u

* enable and clock gating
xenb_n   ENB   EN    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xenb_p   ENB   EN    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xckg_pa  CKN   CLKC  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xckg_pb  CKN   EN    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xckg_na  CKN   CLKC  CKS  VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xckg_nb  CKS   EN    VSS  VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xcki_n   CKI   CKN   VSS  VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xcki_p   CKI   CKN   VDD  VDD  sg13_lv_pmos w=2.0u  l=0.13u ng=1

* preamp bias
* The bias resistor is rppd like the loads, so the load drops track over the
* resistor corners and only follow VDD - VGS.
xbsw     BT    ENB   VDD  VDD  sg13_lv_pmos w=2.0u  l=0.13u ng=1
xrb      BT    NB    VSS  rppd w=0.5u l=134u                              $ 68 k typ, 9.3 uA at tt
xbd      NB    NB    VSS  VSS  sg13_lv_nmos w=1.0u  l=2u    ng=1          $ gm/ID 6.0 at L 2u, 9.3 uA/um (gmid lv_nmos tt)
xboff    NB    ENB   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* preamp first stage
xt1      S1    NB    VSS  VSS  sg13_lv_nmos w=2.0u  l=2u    ng=2          $ 2x bias, 18.6 uA at tt
xa1      X1P   CALA  S1   VSS  sg13_lv_nmos w=32u   l=0.5u  ng=8          $ gm/ID 27 at L 0.5u, 0.29 uA/um (gmid lv_nmos tt), 16 um2
xb1      X1N   CALB  S1   VSS  sg13_lv_nmos w=32u   l=0.5u  ng=8
xrl1p    VDD   X1P   VSS  rppd w=0.5u l=48u                               $ 24.5 k, 0.23 V drop at tt
xrl1n    VDD   X1N   VSS  rppd w=0.5u l=48u

* preamp second stage
* A second stage keeps the preamp gain above 5 at ff_hot, where the first
* stage alone gives about 4 before its input pair leaves saturation.
xt2      S2    NB    VSS  VSS  sg13_lv_nmos w=2.0u  l=2u    ng=2          $ 2x bias
xa2      X2P   X1N   S2   VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2          $ gm/ID 21 at L 0.5u, 1.16 uA/um (gmid lv_nmos tt), 4 um2
xb2      X2N   X1P   S2   VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2
xrl2p    VDD   X2P   VSS  rppd w=0.5u l=48u
xrl2n    VDD   X2N   VSS  rppd w=0.5u l=48u

* StrongARM
xst      TS    CKI   VSS  VSS  sg13_lv_nmos w=4.0u  l=0.13u ng=2
xsip     DP    X2P   TS   VSS  sg13_lv_nmos w=2.0u  l=0.5u  ng=1          $ 1 um2, 5.5 mV pair sigma before the preamp gain
xsin     DN    X2N   TS   VSS  sg13_lv_nmos w=2.0u  l=0.5u  ng=1
xsnp     SETN  RSTN  DP   VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xsnn     RSTN  SETN  DN   VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xspp     SETN  RSTN  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xspn     RSTN  SETN  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xpcs     SETN  CKI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xpcr     RSTN  CKI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xpcp     DP    CKI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xpcn     DN    CKI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* decision buffers
* SETN and RSTN drive inverters rather than the latch itself. A latch gate on
* these nodes loads them by its own state and gives the comparator hysteresis.
xsi_n    SET   SETN  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsi_p    SET   SETN  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xri_n    RST   RSTN  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xri_p    RST   RSTN  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1

* SR latch, cleared while EN is low
xq_p1    QP1   RST   VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
xq_p2    QP2   QB    QP1  VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
xq_p3    Q     ENB   QP2  VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
xq_n1    Q     RST   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xq_n2    Q     QB    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xq_n3    Q     ENB   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xqb_p1   QBP1  SET   VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xqb_p2   QB    Q     QBP1 VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1
xqb_n1   QB    SET   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xqb_n2   QB    Q     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* output buffer
xout_n   OUT   QB    VSS  VSS  sg13_lv_nmos w=1.0u  l=0.13u ng=1
xout_p   OUT   QB    VDD  VDD  sg13_lv_pmos w=2.0u  l=0.13u ng=1

.ends comparator
