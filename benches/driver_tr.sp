driver_tr: one switch driver into its switch load, CLK fall launch
* ==============================================================================
* driver_tr.sp  switch driver edges into a switch load
* ==============================================================================

* Low rail per corner, read from the supply. The stand-in switch source sits
* 0.15 V above VL, as the bias generator places VL below VCS.
.param vl = {vdd < 1.14 ? 0.48 : (vdd > 1.26 ? 0.70 : 0.45)}
.param vcs = {vl + 0.15}
.param lo  = {vl + 0.1*(vdd - vl)}
.param hi  = {vl + 0.9*(vdd - vl)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vvl    vlsrc 0     {vl}
rvl    vlsrc vl    1
cvl    vl    0     50p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* D moves while CLK is high. PARK is asserted after the third launch.
vclk   clksrc  0   pulse(0 {vdd} 2n   60p 60p 1.94n 4n)
rclk   clksrc  clk 100
vd     dsrc    0   pulse(0 {vdd} 2.5n 60p 60p 3.94n 8n)
rd     dsrc    d   100
vpark  parksrc 0   pulse(0 {vdd} 12.5n 60p 60p 10n 20n)
rpark  parksrc park 100

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
xdut   d clk park gp gn vl vdd 0 driver

* stand-in switch per output
vsrc   src   0     {vcs}
vdrn   drn   0     {vcs + 0.2}
xswp   drn   gp    src   0 sg13_lv_nmos w=4u l=0.13u ng=1
xswn   drn   gn    src   0 sg13_lv_nmos w=4u l=0.13u ng=1

* reference levels for the edge measures
vlo    lo    0     {lo}
vhi    hi    0     {hi}
vref   vlref 0     {vl}

.control
set num_threads=1
save clk gp gn vl lo hi vlref
tran 2p 14n

let lo = v(lo)[0]
let hi = v(hi)[0]
let vlref = v(vlref)[0]

* launch 1, GP rises
meas tran tclk1  when v(clk)=0.5*v(hi) fall=1 td=3.5n
meas tran tcr1   when v(gp)=v(gn) td=3.9n
meas tran vcr1   find v(gp) at=tcr1
meas tran rise1  trig v(gp) val=$&lo rise=1 td=3.9n targ v(gp) val=$&hi rise=1 td=3.9n
meas tran fall1  trig v(gn) val=$&hi fall=1 td=3.9n targ v(gn) val=$&lo fall=1 td=3.9n

* launch 2, GP falls
meas tran tclk2  when v(clk)=0.5*v(hi) fall=1 td=7.5n
meas tran tcr2   when v(gp)=v(gn) td=7.9n
meas tran vcr2   find v(gp) at=tcr2
meas tran rise2  trig v(gn) val=$&lo rise=1 td=7.9n targ v(gn) val=$&hi rise=1 td=7.9n
meas tran fall2  trig v(gp) val=$&hi fall=1 td=7.9n targ v(gp) val=$&lo fall=1 td=7.9n

* park
meas tran gppark find v(gp) at=13.9n
meas tran gnpark find v(gn) at=13.9n

let cross_v  = min(vcr1, vcr2)
let fall_ps  = 1e12*max(fall1, fall2)
let rise_ps  = 1e12*max(rise1, rise2)
let delay_ps = 1e12*max(tcr1 - tclk1, tcr2 - tclk2)
let park_mv  = 1e3*max(abs(gppark - vlref), abs(gnpark - vlref))
print cross_v
print fall_ps
print rise_ps
print delay_ps
print park_mv
.endc

.end
