trim_step: one cell's four trim bits toggled on the real bias
* ==============================================================================
* trim_step.sp  VBN and neighbour current on a trim toggle
* ==============================================================================
* Cell U1 runs through the codes 0, 15, 0, 7, 8 and 7, each held 200 ns, while
* cell U2 holds code 8. Both cells steer into OUTP. The other array groups sit
* on a 0.3 V source, close to their own source nodes in the DAC. One LSB is
* taken as 10 uA in the bands below.

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VDDA  VDDA 0 {vdda}
IREF  VDDA IREF 20u
RIREF VDDA IREF 10Meg

XBIAS IREF VBN VBC VBOC VBK VL VDDA VDD 0 bias

* ------------------------------------------------------------------------------
* Array, unary cells 1 and 2
* ------------------------------------------------------------------------------
XARRAY
+ U1S U1T3 U1T2 U1T1 U1T0 U2S U2T3 U2T2 U2T1 U2T0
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

* ------------------------------------------------------------------------------
* Trim bits of U1, as a flip-flop drives them: 60 ps edges through 200 ohm
* ------------------------------------------------------------------------------
VB3   B3SRC 0 pwl(0 0 100n 0 100.06n {vdd} 300n {vdd} 300.06n 0
+ 700n 0 700.06n {vdd} 900n {vdd} 900.06n 0)
VB2   B2SRC 0 pwl(0 0 100n 0 100.06n {vdd} 300n {vdd} 300.06n 0
+ 500n 0 500.06n {vdd} 700n {vdd} 700.06n 0 900n 0 900.06n {vdd})
RB3   B3SRC T1_3 200
RB2   B2SRC T1_2 200
RB1   B2SRC T1_1 200
RB0   B2SRC T1_0 200
VHI   HISRC 0 {vdd}
RH3   HISRC T2_3 200

XT1_3 U1T3 U1S T1_3 VBC VDDA VDD 0 trim weight=1
XT1_2 U1T2 U1S T1_2 VBC VDDA VDD 0 trim weight=0.5
XT1_1 U1T1 U1S T1_1 VBC VDDA VDD 0 trim weight=0.25
XT1_0 U1T0 U1S T1_0 VBC VDDA VDD 0 trim weight=0.125
XT2_3 U2T3 U2S T2_3 VBC VDDA VDD 0 trim weight=1
XT2_2 U2T2 U2S 0    VBC VDDA VDD 0 trim weight=0.5
XT2_1 U2T1 U2S 0    VBC VDDA VDD 0 trim weight=0.25
XT2_0 U2T0 U2S 0    VBC VDDA VDD 0 trim weight=0.125

* ------------------------------------------------------------------------------
* Cells, both switched to OUTP
* ------------------------------------------------------------------------------
VGP   GPSRC 0 {vdd}
RGP1  GPSRC GP1 100
RGN1  VL    GN1 100
RGP2  GPSRC GP2 100
RGN2  VL    GN2 100
RCAL  VDD   CAL 1.5k
XCELL1 U1S GP1 GN1 0 CAL OUTP1 OUTN1 VBC VBOC VBK 0 steer n=16
XCELL2 U2S GP2 GN2 0 CAL OUTP2 OUTN2 VBC VBOC VBK 0 steer n=16

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
VMP1  VDDA MP1 0
RP1   MP1  OUTP1 25
CP1   OUTP1 VDDA 1p
RN1   VDDA OUTN1 25
CN1   OUTN1 VDDA 1p
VMP2  VDDA MP2 0
RP2   MP2  OUTP2 25
CP2   OUTP2 VDDA 1p
RN2   VDDA OUTN2 25
CN2   OUTN2 VDDA 1p

* ------------------------------------------------------------------------------
* Saturation probes
* ------------------------------------------------------------------------------
* A probe device of each trim source's size copies that source's gate and
* drain voltages through followers, so it reads the same VDsat on the
* schematic and on the extracted array alike. Its gate sits on a copy of VBN:
* on VBN itself its gate area and its drain overlap, which follows the trim
* drain, would change the VBN step that this bench measures.
EPG   PG   0 VBN  0 1
EPR3  PR3  0 U1T3 0 1
EPR2  PR2  0 U1T2 0 1
EPR1  PR1  0 U1T1 0 1
EPR0  PR0  0 U1T0 0 1
XPR3  PR3  PG  0 0 sg13_hv_nmos w=6u l=1.35u
XPR2  PR2  PG  0 0 sg13_hv_nmos w=6u l=3.1u
XPR1  PR1  PG  0 0 sg13_hv_nmos w=6u l=6.6u
XPR0  PR0  PG  0 0 sg13_hv_nmos w=6u l=13.6u

.control
set num_threads=1
option reltol=1e-4
save v(vbn) v(vbc) v(u1s) v(u1t3) v(u1t2) v(u1t1) v(u1t0) i(vmp1) i(vmp2)
save @n.xpr3.nsg13_hv_nmos[vdss] @n.xpr2.nsg13_hv_nmos[vdss]
save @n.xpr1.nsg13_hv_nmos[vdss] @n.xpr0.nsg13_hv_nmos[vdss]
tran 0.1n 1100n 0 0.5n

let icell1 = i(vmp1)
let icell2 = i(vmp2)
let band = 0.01 * 10u

* worst trim source margin over the whole record
let m3 = v(u1t3) - @n.xpr3.nsg13_hv_nmos[vdss]
let m2 = v(u1t2) - @n.xpr2.nsg13_hv_nmos[vdss]
let m1 = v(u1t1) - @n.xpr1.nsg13_hv_nmos[vdss]
let m0 = v(u1t0) - @n.xpr0.nsg13_hv_nmos[vdss]
let trim_source_margin_v = min(min(vecmin(m3), vecmin(m2)), min(vecmin(m1), vecmin(m0)))

* levels at code 0, before the first toggle
meas tran vbn_v   avg v(vbn) from=90n to=100n
meas tran cell2_ua_at_0 avg icell2 from=90n to=100n
let dump_offset = v(u1t3) - v(u1s)
meas tran dump_offset_0 avg dump_offset from=90n to=100n

let vbn_step_mv = 0
let vbc_step_mv = 0
let other_change_pct = 0
let other_change_lsb = 0
let settle_other_ns = 0
let settle_toggled_ns = 0

* one pass per toggle, at 100, 300, 500, 700 and 900 ns
foreach start 100 300 500 700 900
  let t0 = $start * 1n
  let t1 = t0 + 200n
  let tb = t0 - 10n
  let tf = t1 - 10n
  let tp = t1 - 20n
  meas tran vbn_before avg v(vbn) from=$&tb to=$&t0
  meas tran vbn_hi     max v(vbn) from=$&t0 to=$&t1
  meas tran vbn_lo     min v(vbn) from=$&t0 to=$&t1
  meas tran vbc_before avg v(vbc) from=$&tb to=$&t0
  meas tran vbc_hi     max v(vbc) from=$&t0 to=$&t1
  meas tran vbc_lo     min v(vbc) from=$&t0 to=$&t1
  meas tran i2_before  avg icell2 from=$&tb to=$&t0
  meas tran i2_hi      max icell2 from=$&t0 to=$&t1
  meas tran i2_lo      min icell2 from=$&t0 to=$&t1
  meas tran i2_final   avg icell2 from=$&tf to=$&t1
  meas tran i1_final   avg icell1 from=$&tf to=$&t1
  meas tran i2_prior   avg icell2 from=$&tp to=$&tf
  meas tran i1_prior   avg icell1 from=$&tp to=$&tf

  let window = (time ge t0) * (time le t1)
  let out2 = (abs(icell2 - i2_final) gt band) * window
  let out1 = (abs(icell1 - i1_final) gt band) * window
  let s2 = (vecmax(out2 * time) - t0) * 1e9
  let s1 = (vecmax(out1 * time) - t0) * 1e9

  * A level still drifting at the end of the hold is no final value: the
  * settling time is then reported as the whole hold.
  if abs(i2_final - i2_prior) gt band / 4
    let s2 = 200
  end
  if abs(i1_final - i1_prior) gt band / 4
    let s1 = 200
  end
  let dvbn = 1e3 * max(vbn_hi - vbn_before, vbn_before - vbn_lo)
  let dvbc = 1e3 * max(vbc_hi - vbc_before, vbc_before - vbc_lo)
  let di2 = max(i2_hi - i2_before, i2_before - i2_lo)
  let vbn_step_mv = max(vbn_step_mv, dvbn)
  let vbc_step_mv = max(vbc_step_mv, dvbc)
  let other_change_pct = max(other_change_pct, 100 * di2 / i2_before)
  let other_change_lsb = max(other_change_lsb, di2 / 10u)
  let settle_other_ns = max(settle_other_ns, max(s2, 0))
  let settle_toggled_ns = max(settle_toggled_ns, max(s1, 0))
  echo "toggle at $start ns: vbn_mv $&dvbn vbc_mv $&dvbc other_ua $&di2 settle_other_ns $&s2 settle_toggled_ns $&s1"
end

let cell2_ua = cell2_ua_at_0 * 1e6
let dump_offset_mv = dump_offset_0 * 1e3
echo "vbn_v = $&vbn_v"
echo "vbn_step_mv = $&vbn_step_mv"
echo "vbc_step_mv = $&vbc_step_mv"
echo "other_cell_ua = $&cell2_ua"
echo "other_change_pct = $&other_change_pct"
echo "other_change_lsb = $&other_change_lsb"
echo "settle_other_ns = $&settle_other_ns"
echo "settle_toggled_ns = $&settle_toggled_ns"
echo "trim_source_margin_v = $&trim_source_margin_v"
echo "dump_offset_mv = $&dump_offset_mv"
.endc

.end
