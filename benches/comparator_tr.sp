comparator_tr: calibration comparator offset, decision time and idle current
* ==============================================================================
* comparator_tr.sp  comparator offset search and decision time
* ==============================================================================

.param lsb   = 10u
.param icell = 160u
.param pre   = 60u
.param tper  = 32n

* supply and controls
vvdd   vdd  0    {vdd}
ven    ens  0    pwl(0 0  2n 0  2.1n {vdd}  130n {vdd}  130.1n 0)
ren    ens  en   100
vclk   cks  0    pulse(0 {vdd} 7.95n 100p 100p {tper/2-100p} {tper})
rclk   cks  clkc 100

* calibration bus, one cell current on each side
* The search alters idelta alone; ipreset forces OUT high in the first period
* and low in the third, so that each trial decision must move OUT.
rsera  cala sa   100
rserb  calb sb   100
ccala  cala 0    150f
ccalb  calb 0    150f
ia     sa   0    pwl(0 {icell}  130n {icell}  130.1n 0)
ib     sb   0    pwl(0 {icell}  130n {icell}  130.1n 0)
idelta sa   0    dc 0
ipreset sa  0    pwl(0 {pre}  24n {pre}  24.1n 0  56n 0  56.1n {-pre}  88n {-pre}  88.1n 0)

* device and its load
xdut   cala calb clkc en out vdd 0 comparator
xload  q qn 0 out vdd vdd 0 sg13g2_dfrbp_1
xwire  out 0 cparasitic c=10f

.control
set num_threads=1
let range  = 3
let lo     = -range
let hi     = range
let fail   = 0
let k      = 0

* ------------------------------------------------------------------------------
* Bisection on the CALA current
* ------------------------------------------------------------------------------
while k < 12
  if k = 0
    let x = lo
  else
    if k = 1
      let x = hi
    else
      let x = (lo + hi) / 2
    end
  end
  let xa = x * 10u
  alter idelta dc = $&xa
  tran 50p 121n
  meas tran vh  find v(vdd)  at=1n > /dev/null
  let vh = vh / 2
  meas tran o2  find v(out)  at=55.9n > /dev/null
  meas tran o4  find v(out)  at=119.9n > /dev/null
  let votes = (o2 gt vh) + (o4 gt vh)
  set votes_s = "$&votes"
  destroy all
  if k = 0
    if $votes_s gt 0
      let fail = 1
    end
  else
    if k = 1
      if $votes_s lt 2
        let fail = 1
      end
    else
      if $votes_s gt 0
        let hi = x
      else
        let lo = x
      end
    end
  end
  let k = k + 1
end
let offset = (lo + hi) / 2

* ------------------------------------------------------------------------------
* Decisions at 1/16 LSB either side of the offset
* ------------------------------------------------------------------------------
let xa = (offset + 1/16) * 10u
alter idelta dc = $&xa
tran 50p 200n
meas tran vh  find v(vdd)  at=1n > /dev/null
let vh = vh / 2
meas tran o2  find v(out)  at=55.9n > /dev/null
meas tran o4  find v(out)  at=119.9n > /dev/null
meas tran o6  find v(out)  at=199n > /dev/null
let tck = -1
let tout = -1
meas tran tck  when v(clkc)=$&vh rise=4 > /dev/null
meas tran tout when v(out)=$&vh rise=2 > /dev/null
let up_ok = (o2 gt vh) and (o4 gt vh) and (tck gt 0) and (tout gt tck) and (tout lt tck + 16n)
let t_up = tout - tck

* EN low and the cell sinks off from 130 ns: OUT must clear
let isup = -1
meas tran isup avg i(vvdd) from=136n to=200n > /dev/null
let idle = -isup - xa
let off_ok = (isup ne -1) and (o6 lt vh)
set up_ok_s  = "$&up_ok"
set t_up_s   = "$&t_up"
set idle_s   = "$&idle"
set off_ok_s = "$&off_ok"
destroy all

let xa = (offset - 1/16) * 10u
alter idelta dc = $&xa
tran 50p 121n
meas tran vh  find v(vdd)  at=1n > /dev/null
let vh = vh / 2
meas tran o2  find v(out)  at=55.9n > /dev/null
meas tran o4  find v(out)  at=119.9n > /dev/null
let tck = -1
let tout = -1
meas tran tck  when v(clkc)=$&vh rise=2 > /dev/null
meas tran tout when v(out)=$&vh fall=1 from=30n > /dev/null
let dn_ok = (o2 lt vh) and (o4 lt vh) and (tck gt 0) and (tout gt tck) and (tout lt tck + 16n)
let t_dn = tout - tck
meas tran vsense avg v(cala) from=28n to=38n > /dev/null
set dn_ok_s  = "$&dn_ok"
set t_dn_s   = "$&t_dn"
set sense_s  = "$&vsense"
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let tmax = $t_up_s
if $t_dn_s gt $t_up_s
  let tmax = $t_dn_s
end
let decision = tmax * 1e9
let idle_ua = $idle_s * 1e6
if fail = 0
  if $up_ok_s = 1
    if $dn_ok_s = 1
      if $off_ok_s = 1
        echo "offset_lsb = $&offset"
        echo "decision_ns = $&decision"
        echo "sense_v = $sense_s"
        echo "idle_ua = $&idle_ua"
      else
        echo "error: OUT not cleared or idle current not measured with EN low"
      end
    else
      echo "error: wrong or late decision at offset - 1/16 LSB"
    end
  else
    echo "error: wrong or late decision at offset + 1/16 LSB"
  end
else
  echo "error: offset outside +/-3 LSB or no decision"
end
.endc

.end
