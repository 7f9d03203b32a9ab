power: both supplies at 250 MS/s with a 23 MHz sine, calibration idle
* ==============================================================================
* power.sp  supply power with a coherent 23 MHz sine of codes
* ==============================================================================
* 23 cycles in 250 samples at 250 MS/s; 110 of them are played after CAL_DONE
* and the average is taken over whole cycles of the sine.

.include benches/harness.inc

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
VIP    VDDA LOADP 0
RLP    LOADP OUTP 25
CLP    OUTP 0 1p
VIN    VDDA LOADN 0
RLN    LOADN OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Data, 50 ps edges
* ------------------------------------------------------------------------------
VD7    DIN7 0 pwl(0 {vdd} 4824.50n {vdd} 4824.55n 0 4844.50n 0 4844.55n {vdd}
+ 4868.50n {vdd} 4868.55n 0 4888.50n 0 4888.55n {vdd} 4912.50n {vdd} 4912.55n 0
+ 4932.50n 0 4932.55n {vdd} 4956.50n {vdd} 4956.55n 0 4976.50n 0 4976.55n {vdd}
+ 4996.50n {vdd} 4996.55n 0 5020.50n 0 5020.55n {vdd} 5040.50n {vdd} 5040.55n 0
+ 5064.50n 0 5064.55n {vdd} 5084.50n {vdd} 5084.55n 0 5108.50n 0 5108.55n {vdd}
+ 5128.50n {vdd} 5128.55n 0 5148.50n 0 5148.55n {vdd} 5172.50n {vdd} 5172.55n 0
+ 5192.50n 0 5192.55n {vdd} 5216.50n {vdd} 5216.55n 0 5236.50n 0 5236.55n {vdd})
VD6    DIN6 0 pwl(0 0 4804.50n 0 4804.55n {vdd} 4820.50n {vdd} 4820.55n 0
+ 4824.50n 0 4824.55n {vdd} 4828.50n {vdd} 4828.55n 0 4840.50n 0 4840.55n {vdd}
+ 4844.50n {vdd} 4844.55n 0 4848.50n 0 4848.55n {vdd} 4864.50n {vdd} 4864.55n 0
+ 4868.50n 0 4868.55n {vdd} 4872.50n {vdd} 4872.55n 0 4884.50n 0 4884.55n {vdd}
+ 4888.50n {vdd} 4888.55n 0 4892.50n 0 4892.55n {vdd} 4908.50n {vdd} 4908.55n 0
+ 4912.50n 0 4912.55n {vdd} 4916.50n {vdd} 4916.55n 0 4928.50n 0 4928.55n {vdd}
+ 4932.50n {vdd} 4932.55n 0 4936.50n 0 4936.55n {vdd} 4952.50n {vdd} 4952.55n 0
+ 4972.50n 0 4972.55n {vdd} 4976.50n {vdd} 4976.55n 0 4980.50n 0 4980.55n {vdd}
+ 5000.50n {vdd} 5000.55n 0 5016.50n 0 5016.55n {vdd} 5020.50n {vdd} 5020.55n 0
+ 5024.50n 0 5024.55n {vdd} 5036.50n {vdd} 5036.55n 0 5040.50n 0 5040.55n {vdd}
+ 5044.50n {vdd} 5044.55n 0 5060.50n 0 5060.55n {vdd} 5064.50n {vdd} 5064.55n 0
+ 5068.50n 0 5068.55n {vdd} 5080.50n {vdd} 5080.55n 0 5084.50n 0 5084.55n {vdd}
+ 5088.50n {vdd} 5088.55n 0 5104.50n 0 5104.55n {vdd} 5124.50n {vdd} 5124.55n 0
+ 5128.50n 0 5128.55n {vdd} 5132.50n {vdd} 5132.55n 0 5152.50n 0 5152.55n {vdd}
+ 5168.50n {vdd} 5168.55n 0 5172.50n 0 5172.55n {vdd} 5176.50n {vdd} 5176.55n 0
+ 5188.50n 0 5188.55n {vdd} 5192.50n {vdd} 5192.55n 0 5196.50n 0 5196.55n {vdd}
+ 5212.50n {vdd} 5212.55n 0 5216.50n 0 5216.55n {vdd} 5220.50n {vdd} 5220.55n 0
+ 5232.50n 0 5232.55n {vdd} 5236.50n {vdd} 5236.55n 0)
VD5    DIN5 0 pwl(0 0 4808.50n 0 4808.55n {vdd} 4816.50n {vdd} 4816.55n 0
+ 4852.50n 0 4852.55n {vdd} 4860.50n {vdd} 4860.55n 0 4896.50n 0 4896.55n {vdd}
+ 4904.50n {vdd} 4904.55n 0 4940.50n 0 4940.55n {vdd} 4948.50n {vdd} 4948.55n 0
+ 4956.50n 0 4956.55n {vdd} 4960.50n {vdd} 4960.55n 0 4976.50n 0 4976.55n {vdd}
+ 4992.50n {vdd} 4992.55n 0 4996.50n 0 4996.55n {vdd} 5004.50n {vdd} 5004.55n 0
+ 5012.50n 0 5012.55n {vdd} 5048.50n {vdd} 5048.55n 0 5056.50n 0 5056.55n {vdd}
+ 5092.50n {vdd} 5092.55n 0 5100.50n 0 5100.55n {vdd} 5108.50n {vdd} 5108.55n 0
+ 5112.50n 0 5112.55n {vdd} 5128.50n {vdd} 5128.55n 0 5144.50n 0 5144.55n {vdd}
+ 5148.50n {vdd} 5148.55n 0 5156.50n 0 5156.55n {vdd} 5164.50n {vdd} 5164.55n 0
+ 5200.50n 0 5200.55n {vdd} 5208.50n {vdd} 5208.55n 0)
VD4    DIN4 0 pwl(0 0 4808.50n 0 4808.55n {vdd} 4832.50n {vdd} 4832.55n 0
+ 4852.50n 0 4852.55n {vdd} 4868.50n {vdd} 4868.55n 0 4872.50n 0 4872.55n {vdd}
+ 4876.50n {vdd} 4876.55n 0 4880.50n 0 4880.55n {vdd} 4884.50n {vdd} 4884.55n 0
+ 4888.50n 0 4888.55n {vdd} 4908.50n {vdd} 4908.55n 0 4916.50n 0 4916.55n {vdd}
+ 4920.50n {vdd} 4920.55n 0 4924.50n 0 4924.55n {vdd} 4948.50n {vdd} 4948.55n 0
+ 4956.50n 0 4956.55n {vdd} 4960.50n {vdd} 4960.55n 0 4968.50n 0 4968.55n {vdd}
+ 4976.50n {vdd} 4976.55n 0 4984.50n 0 4984.55n {vdd} 4992.50n {vdd} 4992.55n 0
+ 4996.50n 0 4996.55n {vdd} 5004.50n {vdd} 5004.55n 0 5028.50n 0 5028.55n {vdd}
+ 5032.50n {vdd} 5032.55n 0 5036.50n 0 5036.55n {vdd} 5044.50n {vdd} 5044.55n 0
+ 5060.50n 0 5060.55n {vdd} 5068.50n {vdd} 5068.55n 0 5072.50n 0 5072.55n {vdd}
+ 5076.50n {vdd} 5076.55n 0 5100.50n 0 5100.55n {vdd} 5108.50n {vdd} 5108.55n 0
+ 5112.50n 0 5112.55n {vdd} 5120.50n {vdd} 5120.55n 0 5128.50n 0 5128.55n {vdd}
+ 5136.50n {vdd} 5136.55n 0 5144.50n 0 5144.55n {vdd} 5148.50n {vdd} 5148.55n 0
+ 5156.50n 0 5156.55n {vdd} 5180.50n {vdd} 5180.55n 0 5184.50n 0 5184.55n {vdd}
+ 5188.50n {vdd} 5188.55n 0 5196.50n 0 5196.55n {vdd} 5216.50n {vdd} 5216.55n 0
+ 5220.50n 0 5220.55n {vdd} 5224.50n {vdd} 5224.55n 0 5228.50n 0 5228.55n {vdd}
+ 5232.50n {vdd} 5232.55n 0 5236.50n 0 5236.55n {vdd})
VD3    DIN3 0 pwl(0 0 4812.50n 0 4812.55n {vdd} 4824.50n {vdd} 4824.55n 0
+ 4828.50n 0 4828.55n {vdd} 4832.50n {vdd} 4832.55n 0 4836.50n 0 4836.55n {vdd}
+ 4840.50n {vdd} 4840.55n 0 4844.50n 0 4844.55n {vdd} 4860.50n {vdd} 4860.55n 0
+ 4868.50n 0 4868.55n {vdd} 4872.50n {vdd} 4872.55n 0 4884.50n 0 4884.55n {vdd}
+ 4888.50n {vdd} 4888.55n 0 4896.50n 0 4896.55n {vdd} 4904.50n {vdd} 4904.55n 0
+ 4908.50n 0 4908.55n {vdd} 4912.50n {vdd} 4912.55n 0 4924.50n 0 4924.55n {vdd}
+ 4928.50n {vdd} 4928.55n 0 4932.50n 0 4932.55n {vdd} 4944.50n {vdd} 4944.55n 0
+ 4948.50n 0 4948.55n {vdd} 4952.50n {vdd} 4952.55n 0 4956.50n 0 4956.55n {vdd}
+ 4964.50n {vdd} 4964.55n 0 4968.50n 0 4968.55n {vdd} 4976.50n {vdd} 4976.55n 0
+ 4984.50n 0 4984.55n {vdd} 4988.50n {vdd} 4988.55n 0 4996.50n 0 4996.55n {vdd}
+ 5000.50n {vdd} 5000.55n 0 5004.50n 0 5004.55n {vdd} 5008.50n {vdd} 5008.55n 0
+ 5020.50n 0 5020.55n {vdd} 5036.50n {vdd} 5036.55n 0 5044.50n 0 5044.55n {vdd}
+ 5048.50n {vdd} 5048.55n 0 5056.50n 0 5056.55n {vdd} 5060.50n {vdd} 5060.55n 0
+ 5068.50n 0 5068.55n {vdd} 5084.50n {vdd} 5084.55n 0 5096.50n 0 5096.55n {vdd}
+ 5100.50n {vdd} 5100.55n 0 5104.50n 0 5104.55n {vdd} 5108.50n {vdd} 5108.55n 0
+ 5116.50n 0 5116.55n {vdd} 5120.50n {vdd} 5120.55n 0 5128.50n 0 5128.55n {vdd}
+ 5136.50n {vdd} 5136.55n 0 5140.50n 0 5140.55n {vdd} 5148.50n {vdd} 5148.55n 0
+ 5152.50n 0 5152.55n {vdd} 5156.50n {vdd} 5156.55n 0 5160.50n 0 5160.55n {vdd}
+ 5172.50n {vdd} 5172.55n 0 5176.50n 0 5176.55n {vdd} 5180.50n {vdd} 5180.55n 0
+ 5192.50n 0 5192.55n {vdd} 5196.50n {vdd} 5196.55n 0 5200.50n 0 5200.55n {vdd}
+ 5208.50n {vdd} 5208.55n 0 5216.50n 0 5216.55n {vdd} 5220.50n {vdd} 5220.55n 0
+ 5232.50n 0 5232.55n {vdd} 5236.50n {vdd} 5236.55n 0)
VD2    DIN2 0 pwl(0 0 4804.50n 0 4804.55n {vdd} 4828.50n {vdd} 4828.55n 0
+ 4836.50n 0 4836.55n {vdd} 4840.50n {vdd} 4840.55n 0 4848.50n 0 4848.55n {vdd}
+ 4852.50n {vdd} 4852.55n 0 4860.50n 0 4860.55n {vdd} 4876.50n {vdd} 4876.55n 0
+ 4880.50n 0 4880.55n {vdd} 4884.50n {vdd} 4884.55n 0 4892.50n 0 4892.55n {vdd}
+ 4896.50n {vdd} 4896.55n 0 4908.50n 0 4908.55n {vdd} 4916.50n {vdd} 4916.55n 0
+ 4928.50n 0 4928.55n {vdd} 4936.50n {vdd} 4936.55n 0 4940.50n 0 4940.55n {vdd}
+ 4948.50n {vdd} 4948.55n 0 4956.50n 0 4956.55n {vdd} 4964.50n {vdd} 4964.55n 0
+ 4968.50n 0 4968.55n {vdd} 4980.50n {vdd} 4980.55n 0 4984.50n 0 4984.55n {vdd}
+ 4988.50n {vdd} 4988.55n 0 5000.50n 0 5000.55n {vdd} 5004.50n {vdd} 5004.55n 0
+ 5012.50n 0 5012.55n {vdd} 5024.50n {vdd} 5024.55n 0 5028.50n 0 5028.55n {vdd}
+ 5040.50n {vdd} 5040.55n 0 5044.50n 0 5044.55n {vdd} 5060.50n {vdd} 5060.55n 0
+ 5064.50n 0 5064.55n {vdd} 5076.50n {vdd} 5076.55n 0 5080.50n 0 5080.55n {vdd}
+ 5092.50n {vdd} 5092.55n 0 5100.50n 0 5100.55n {vdd} 5104.50n {vdd} 5104.55n 0
+ 5116.50n 0 5116.55n {vdd} 5120.50n {vdd} 5120.55n 0 5124.50n 0 5124.55n {vdd}
+ 5136.50n {vdd} 5136.55n 0 5140.50n 0 5140.55n {vdd} 5148.50n {vdd} 5148.55n 0
+ 5156.50n 0 5156.55n {vdd} 5164.50n {vdd} 5164.55n 0 5168.50n 0 5168.55n {vdd}
+ 5176.50n {vdd} 5176.55n 0 5188.50n 0 5188.55n {vdd} 5196.50n {vdd} 5196.55n 0
+ 5208.50n 0 5208.55n {vdd} 5212.50n {vdd} 5212.55n 0 5220.50n 0 5220.55n {vdd}
+ 5224.50n {vdd} 5224.55n 0 5228.50n 0 5228.55n {vdd})
VD1    DIN1 0 pwl(0 0 4816.50n 0 4816.55n {vdd} 4832.50n {vdd} 4832.55n 0
+ 4836.50n 0 4836.55n {vdd} 4844.50n {vdd} 4844.55n 0 4856.50n 0 4856.55n {vdd}
+ 4876.50n {vdd} 4876.55n 0 4884.50n 0 4884.55n {vdd} 4892.50n {vdd} 4892.55n 0
+ 4896.50n 0 4896.55n {vdd} 4900.50n {vdd} 4900.55n 0 4936.50n 0 4936.55n {vdd}
+ 4940.50n {vdd} 4940.55n 0 4952.50n 0 4952.55n {vdd} 4956.50n {vdd} 4956.55n 0
+ 4968.50n 0 4968.55n {vdd} 4972.50n {vdd} 4972.55n 0 4980.50n 0 4980.55n {vdd}
+ 4988.50n {vdd} 4988.55n 0 5008.50n 0 5008.55n {vdd} 5024.50n {vdd} 5024.55n 0
+ 5028.50n 0 5028.55n {vdd} 5032.50n {vdd} 5032.55n 0 5036.50n 0 5036.55n {vdd}
+ 5040.50n {vdd} 5040.55n 0 5064.50n 0 5064.55n {vdd} 5068.50n {vdd} 5068.55n 0
+ 5072.50n 0 5072.55n {vdd} 5076.50n {vdd} 5076.55n 0 5080.50n 0 5080.55n {vdd}
+ 5096.50n {vdd} 5096.55n 0 5116.50n 0 5116.55n {vdd} 5124.50n {vdd} 5124.55n 0
+ 5132.50n 0 5132.55n {vdd} 5136.50n {vdd} 5136.55n 0 5148.50n 0 5148.55n {vdd}
+ 5152.50n {vdd} 5152.55n 0 5164.50n 0 5164.55n {vdd} 5168.50n {vdd} 5168.55n 0
+ 5204.50n 0 5204.55n {vdd} 5208.50n {vdd} 5208.55n 0 5212.50n 0 5212.55n {vdd}
+ 5220.50n {vdd} 5220.55n 0 5228.50n 0 5228.55n {vdd})
VD0    DIN0 0 pwl(0 0 4804.50n 0 4804.55n {vdd} 4808.50n {vdd} 4808.55n 0
+ 4812.50n 0 4812.55n {vdd} 4816.50n {vdd} 4816.55n 0 4820.50n 0 4820.55n {vdd}
+ 4832.50n {vdd} 4832.55n 0 4836.50n 0 4836.55n {vdd} 4840.50n {vdd} 4840.55n 0
+ 4844.50n 0 4844.55n {vdd} 4852.50n {vdd} 4852.55n 0 4856.50n 0 4856.55n {vdd}
+ 4864.50n {vdd} 4864.55n 0 4884.50n 0 4884.55n {vdd} 4892.50n {vdd} 4892.55n 0
+ 4896.50n 0 4896.55n {vdd} 4904.50n {vdd} 4904.55n 0 4912.50n 0 4912.55n {vdd}
+ 4920.50n {vdd} 4920.55n 0 4924.50n 0 4924.55n {vdd} 4928.50n {vdd} 4928.55n 0
+ 4936.50n 0 4936.55n {vdd} 4948.50n {vdd} 4948.55n 0 4952.50n 0 4952.55n {vdd}
+ 4960.50n {vdd} 4960.55n 0 4964.50n 0 4964.55n {vdd} 4980.50n {vdd} 4980.55n 0
+ 4988.50n 0 4988.55n {vdd} 4992.50n {vdd} 4992.55n 0 4996.50n 0 4996.55n {vdd}
+ 5004.50n {vdd} 5004.55n 0 5008.50n 0 5008.55n {vdd} 5012.50n {vdd} 5012.55n 0
+ 5028.50n 0 5028.55n {vdd} 5040.50n {vdd} 5040.55n 0 5044.50n 0 5044.55n {vdd}
+ 5060.50n {vdd} 5060.55n 0 5064.50n 0 5064.55n {vdd} 5076.50n {vdd} 5076.55n 0
+ 5092.50n 0 5092.55n {vdd} 5096.50n {vdd} 5096.55n 0 5100.50n 0 5100.55n {vdd}
+ 5108.50n {vdd} 5108.55n 0 5112.50n 0 5112.55n {vdd} 5116.50n {vdd} 5116.55n 0
+ 5124.50n 0 5124.55n {vdd} 5140.50n {vdd} 5140.55n 0 5144.50n 0 5144.55n {vdd}
+ 5152.50n {vdd} 5152.55n 0 5156.50n 0 5156.55n {vdd} 5168.50n {vdd} 5168.55n 0
+ 5176.50n 0 5176.55n {vdd} 5180.50n {vdd} 5180.55n 0 5184.50n 0 5184.55n {vdd}
+ 5192.50n {vdd} 5192.55n 0 5200.50n 0 5200.55n {vdd} 5208.50n {vdd} 5208.55n 0
+ 5212.50n 0 5212.55n {vdd} 5220.50n {vdd} 5220.55n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) i(vvdd) i(vvdda) v(vdd) v(vdda)
tran 20p 5245n 4790n 100p

let ioutp = i(vip)
let ioutn = i(vin)
let ivdd = -i(vvdd)
let ivdda = -i(vvdda)
let vdd = v(vdd)
let vdda = v(vdda)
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
wrdata power.txt clk cal_done d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn ivdd ivdda vdd vdda
.endc
.end
