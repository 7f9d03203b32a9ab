zout: single-ended output impedance at full scale
* ==============================================================================
* zout.sp  OUTP impedance at code 255, output held at 1.5 V
* ==============================================================================
* OUTP is held at 1.5 V by the bench and stepped to 1.55 V 500 ns after
* CAL_DONE; the impedance is the voltage step over the change of the settled
* current. The 1 uA change is small against the cell currents settling after
* calibration: with the step 40 ns after CAL_DONE the bench read 21 kohm.

.include benches/harness.inc

* ------------------------------------------------------------------------------
* Outputs: OUTP held and stepped, OUTN into its normal load
* ------------------------------------------------------------------------------
VHOLD  HOLD 0 pwl(0 1.5 3010n 1.5 3010.1n 1.55)
VIP    HOLD OUTP 0
VIN    AVDD LOADN 0
RLN    LOADN OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Data: code 255 throughout, ignored until the data path leaves reset
* ------------------------------------------------------------------------------
VD7    DIN7 0 {vdd}
VD6    DIN6 0 {vdd}
VD5    DIN5 0 {vdd}
VD4    DIN4 0 {vdd}
VD3    DIN3 0 {vdd}
VD2    DIN2 0 {vdd}
VD1    DIN1 0 {vdd}
VD0    DIN0 0 {vdd}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) i(vip) i(vin)
tran 20p 3040n 2980n 500p
rusage totcputime

let ioutp = i(vip)
let ioutn = i(vin)
let voutp = v(outp)
let clk = v(clk)
let cal_done = v(cal_done)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
wrdata zout.txt clk cal_done d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn voutp
.endc
.end
