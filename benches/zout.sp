zout: single-ended output impedance at full scale
* ==============================================================================
* zout.sp  OUTP impedance at code 255, output held at 1.5 V
* ==============================================================================
* The sequencer's ports hold the state that calibration leaves, with every
* trim at its top code: the most current through the output cascodes gives
* their lowest output resistance. From the operating point the data path
* leaves reset at 8 ns, when code 255 is applied, and it reaches OUTP at
* 12 ns. The clock then stops low after five periods, so the code is held
* static and the figure is the DC impedance. OUTP is held at 1.5 V by the
* bench and stepped to 1.55 V at 800 ns, once the bias lines have settled
* from the start of the data path; the impedance is the voltage step over
* the change of the current settled 1 us later. The step couples into VBOC
* through the output cascodes, which recovers with some 100 ns, so a reading
* 20 ns after the step gives a tenth of the DC figure.

.include benches/harness.inc
.include benches/state.inc

* ------------------------------------------------------------------------------
* Clock, five periods with 50 ps edges
* ------------------------------------------------------------------------------
VCLK   CLKSRC 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n 5)

* ------------------------------------------------------------------------------
* Outputs: OUTP held and stepped, OUTN into its normal load
* ------------------------------------------------------------------------------
VHOLD  HOLD 0 pwl(0 1.5 800n 1.5 800.1n 1.55)
VIP    HOLD OUTP 0
VIN    AVDD LOADN 0
RLN    LOADN OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Data: code 255 from the release of the data path
* ------------------------------------------------------------------------------
VD7    DIN7 0 pwl(0 0 8n 0 8.05n {vdd})
VD6    DIN6 0 pwl(0 0 8n 0 8.05n {vdd})
VD5    DIN5 0 pwl(0 0 8n 0 8.05n {vdd})
VD4    DIN4 0 pwl(0 0 8n 0 8.05n {vdd})
VD3    DIN3 0 pwl(0 0 8n 0 8.05n {vdd})
VD2    DIN2 0 pwl(0 0 8n 0 8.05n {vdd})
VD1    DIN1 0 pwl(0 0 8n 0 8.05n {vdd})
VD0    DIN0 0 pwl(0 0 8n 0 8.05n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Gear integration here: with the static circuit taking 2 ns steps, the
* trapezoidal rule kept the current of the held output ringing by +/-7 uA
* after the voltage step.
option method=gear
save v(clk) v(drstn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) i(vip) i(vin)
tran 20p 1840n 0 2n
rusage all

let ioutp = i(vip)
let ioutn = i(vin)
let voutp = v(outp)
let clk = v(clk)
let drstn = v(drstn)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
wrdata zout.txt clk drstn d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn voutp
.endc
.end
