comparator_tr: calibration comparator on the calibration bus at the sequencer's step timing
* ==============================================================================
* comparator_tr.sp  comparator threshold, hysteresis and decision time
* ==============================================================================

.param lsb     = 10u
.param treset  = 8n
.param tdecide = 4n
.param tedge   = 60p
.param rdrive  = 200
.param xforce  = 0
.param xtrial  = 0
.param ncycle  = 2
.param tforce  = {tdecide}
.param tlead   = 0

* ------------------------------------------------------------------------------
* Step timing
* ------------------------------------------------------------------------------
* The comparator clock falls and the trial current steps at the same sequencer
* edge, so each trial gets treset to settle on the sense resistors and tdecide
* to decide. Cycle 1 holds the forced trial, 20 ns after the enable, cycle 2 the
* trial under test and cycle 3, when run, repeats it for the supply current.
* The enable leads the first clock by 20 ns, as the sequencer's does (its
* handover step and one reset); 4 ns left the preamp bias unsettled at
* ss_cold, and the forcing decision failed 0.5 LSB past the threshold.
* tforce and tlead only serve to tell the comparator's own memory from the
* settling of the sense nodes: a long forced cycle and an early step.
.param ten     = 1n
.param tfirst  = {ten + 20n}
.param tstep   = {tforce + tfirst}
.param tsecond = {treset + tstep}
.param tthird  = {treset + tdecide + tsecond}
.param tend    = {tstep + (ncycle - 1)*(treset + tdecide) + 0.5n}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd   0     {vdd}
vvddc  vddc  0     {vdd}
vvdda  vdda  0     {vdda}
iref   vdda  iref  20u
xbias  iref vbn vbc vboc vbk vl vdda vdd 0 bias

* ------------------------------------------------------------------------------
* Sequencer lines
* ------------------------------------------------------------------------------
* Flip-flop outputs: 60 ps edges behind 200 ohm.
vclk   clks  0     pwl(0 0 {tfirst} 0 {tfirst + tedge} {vdd} {tstep} {vdd} {tstep + tedge} 0
+                        {tsecond} 0 {tsecond + tedge} {vdd} {tsecond + tdecide} {vdd} {tsecond + tdecide + tedge} 0
+                        {tthird} 0 {tthird + tedge} {vdd} {tthird + tdecide} {vdd} {tthird + tdecide + tedge} 0)
rclk   clks  clkc  {rdrive}
ven    ens   0     pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren    ens   en    {rdrive}
vsel   sels  0     {vdd}
rsel   sels  sel   {rdrive}
vseloff selz 0     0
rseloff selz seloff {rdrive}

* ------------------------------------------------------------------------------
* Cell under calibration on CALA, parked
* ------------------------------------------------------------------------------
* Source as in the array: 15 grouped units and the 1 LSB trim source that
* code 8 turns on, here wired on. The trial current is a bench sink on the
* same source node, where a trim source arrives.
xua    sa  vbn sma 0 sg13_hv_nmos w=90u l=1.35u ng=15
xuat   sa  vbn sma 0 sg13_hv_nmos w=6u  l=1.35u ng=1
vma    sma 0   0
itrial sa  0   pwl(0 {xforce*lsb} {tstep - tlead} {xforce*lsb} {tstep - tlead + tedge} {xtrial*lsb})
xcella sa vl vl sel cala outp outn vbc vboc vbk 0 steer n=16

* ------------------------------------------------------------------------------
* Reference cell on CALB
* ------------------------------------------------------------------------------
* 14 grouped units and the 2 LSB trim source of code 16, wired on.
xur    sr  vbn smr 0 sg13_hv_nmos w=84u l=1.35u ng=14
xurt   sr  vbn smr 0 sg13_hv_nmos w=12u l=1.35u ng=2
vmr    smr 0   0
xcellr sr vl vl vdd calb vdda vdda vbc vboc vbk 0 steer n=16

* ------------------------------------------------------------------------------
* Calibration switches of the idle cells on CALA
* ------------------------------------------------------------------------------
* Sized as in steer for n = 16 (14 unary cells), 8, 4, 2 and 1 (binary) and
* 1 (BX). Only their drains load CALA, so their sources sit on VL, a little
* below the idle cells' own VCS.
xoff2  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff3  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff4  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff5  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff6  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff7  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff8  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff9  cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff10 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff11 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff12 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff13 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff14 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoff15 cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16
xoffb3 cala seloff vl 0 sg13_lv_nmos w=16u l=0.3u ng=8
xoffb2 cala seloff vl 0 sg13_lv_nmos w=8u  l=0.3u ng=4
xoffb1 cala seloff vl 0 sg13_lv_nmos w=4u  l=0.3u ng=2
xoffb0 cala seloff vl 0 sg13_lv_nmos w=2u  l=0.3u ng=1
xoffx  cala seloff vl 0 sg13_lv_nmos w=2u  l=0.3u ng=1

* ------------------------------------------------------------------------------
* Wires, output loads and the comparator
* ------------------------------------------------------------------------------
xwire_cala cala 0 cparasitic c=60f
xwire_calb calb 0 cparasitic c=20f
routp  vdda outp 25
routn  vdda outn 25

xdut   cala calb clkc en out vddc 0 comparator
xload  q qn 0 out vdd vdd 0 sg13g2_dfrbp_1
xwire  out 0 cparasitic c=10f

* A trial ends within a fraction of a millivolt of the threshold on nodes near
* 1 V, below the default reltol, so reltol is 1e-4. With it, steps of 100 ps
* stopped a 4 ns reset run with a time step too small; 50 ps did not.
.options reltol=1e-4
.tran 50p {tend}

.control
set num_threads=1
save vddc clkc out cala calb i(vvddc) i(vma) i(vmr)

* The forcing trial lies 1 LSB past the trial under test, the largest change
* between two trials of a search (the reference cell's second trial). Ten
* halvings of +/-1.5 LSB leave a bracket of 0.003 LSB.
let lsb     = 10u
let force   = 1
let range   = 1.5
let nsearch = 10
let fail    = 0

* ------------------------------------------------------------------------------
* Threshold after a forced 1, then after a forced 0
* ------------------------------------------------------------------------------
let side = 1
while side > -1
  let lo = -range
  let hi = range
  let k = 0
  while k < nsearch
    let x = (lo + hi)/2
    let xf = x - force
    if side = 1
      let xf = x + force
    end
    alterparam xforce = $&xf
    alterparam xtrial = $&x
    reset
    run

    let vh = v(vddc)[0]/2
    let tf1 = -1
    let tf2 = -1
    meas tran tf1 when v(clkc)=$&vh fall=1
    meas tran tf2 when v(clkc)=$&vh fall=2
    let t1 = tf1 - 100p
    let t2 = tf2 - 100p
    meas tran o1 find v(out) at=$&t1
    meas tran o2 find v(out) at=$&t2
    let forced = (o1 gt vh)
    let ran = (tf1 gt 0) and (tf2 gt tf1)
    let decision = (o2 gt vh)
    set ran_s = "$&ran"
    set forced_s = "$&forced"
    set decision_s = "$&decision"
    destroy all

    if $ran_s = 0
      let fail = 1
    end
    if $forced_s ne side
      let fail = 1
    end
    if $decision_s = 1
      let hi = x
    else
      let lo = x
    end
    let k = k + 1
  end

  * a threshold outside the range leaves one end of the bracket unmoved
  if lo = -range
    let fail = 1
  end
  if hi = range
    let fail = 1
  end
  let thr = (lo + hi)/2
  if side = 1
    let thr1 = thr
  else
    let thr0 = thr
  end
  let side = side - 1
end

let threshold = (thr1 + thr0)/2
let hysteresis = thr1 - thr0

* ------------------------------------------------------------------------------
* Decision times at 1/16 LSB past each threshold
* ------------------------------------------------------------------------------
* Rising OUT after a forced 0, with a third cycle at the same input for the
* cell and supply currents.
let x = thr0 + 1/16
let xf = x - force
alterparam xforce = $&xf
alterparam xtrial = $&x
alterparam ncycle = 3
reset
run
let vh = v(vddc)[0]/2
let tr2 = -1
let tf2 = -1
let tf3 = -1
let tout = -1
meas tran tr2 when v(clkc)=$&vh rise=2
meas tran tf2 when v(clkc)=$&vh fall=2
meas tran tf3 when v(clkc)=$&vh fall=3
meas tran tout when v(out)=$&vh rise=1
let t1 = tr2 - 100p
let t3 = tf3 - 100p
meas tran o1 find v(out) at=$&t1
meas tran o3 find v(out) at=$&t3
meas tran vsense avg v(cala) from=$&tf2 to=$&tf3
meas tran isupply avg i(vvddc) from=$&tf2 to=$&tf3
meas tran icella avg i(vma) from=$&tf2 to=$&tf3
meas tran icellr avg i(vmr) from=$&tf2 to=$&tf3
let ok = (tr2 gt 0) and (tf3 gt tf2) and (o1 lt vh) and (o3 gt vh) and (tout gt tr2) and (tout lt tf2)
let t_up = tout - tr2
let cells = (icella - icellr)/lsb
let supply = -isupply - icella - icellr - x*lsb
set up_ok_s  = "$&ok"
set t_up_s   = "$&t_up"
set cells_s  = "$&cells"
set sense_s  = "$&vsense"
set supply_s = "$&supply"
destroy all

* falling OUT after a forced 1
let x = thr1 - 1/16
let xf = x + force
alterparam xforce = $&xf
alterparam xtrial = $&x
alterparam ncycle = 2
reset
run
let vh = v(vddc)[0]/2
let tr2 = -1
let tf2 = -1
let tout = -1
meas tran tr2 when v(clkc)=$&vh rise=2
meas tran tf2 when v(clkc)=$&vh fall=2
meas tran tout when v(out)=$&vh fall=1
let t1 = tr2 - 100p
let t2 = tf2 - 100p
meas tran o1 find v(out) at=$&t1
meas tran o2 find v(out) at=$&t2
let ok = (tr2 gt 0) and (tf2 gt tr2) and (o1 gt vh) and (o2 lt vh) and (tout gt tr2) and (tout lt tf2)
let t_dn = tout - tr2
set dn_ok_s = "$&ok"
set t_dn_s  = "$&t_dn"
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The threshold is in the trial current; the comparator's own offset is that
* threshold corrected by the difference of the two cell currents.
let offset = threshold + $cells_s
let decision = 1e9*$t_up_s
if $t_dn_s gt $t_up_s
  let decision = 1e9*$t_dn_s
end
let supply_ua = 1e6*$supply_s
if fail = 0
  if $up_ok_s = 1
    if $dn_ok_s = 1
      echo "offset_lsb = $&offset"
      echo "threshold_lsb = $&threshold"
      echo "hysteresis_lsb = $&hysteresis"
      echo "decision_ns = $&decision"
      echo "sense_v = $sense_s"
      echo "supply_ua = $&supply_ua"
    else
      echo "error: wrong or late decision at 1/16 LSB below the threshold after a forced 1"
    end
  else
    echo "error: wrong or late decision at 1/16 LSB above the threshold after a forced 0"
  end
else
  echo "error: a forced decision failed or a threshold lies outside the search range"
end
.endc

.end
