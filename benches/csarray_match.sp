csarray_match: current per unit of every group of the array at the cell source node
* ==============================================================================
* csarray_match.sp  group current per unit against the array mean
* ==============================================================================
* Every drain is held at 0.3 V, the cell source node of stack_op. The
* fractional trims share one clamp and are left out of the figure.

* reference
VDDA  VDDA 0 {vdda}
IREF  VDDA VBN 20u
XD1   VBN  VBN 0 0 sg13_hv_nmos w=6u l=1.35u
XD2   VBN  VBN 0 0 sg13_hv_nmos w=6u l=1.35u

* array
XARRAY U1S U1T3 TRIM TRIM TRIM U2S U2T3 TRIM TRIM TRIM U3S U3T3 TRIM TRIM TRIM
+ U4S U4T3 TRIM TRIM TRIM U5S U5T3 TRIM TRIM TRIM U6S U6T3 TRIM TRIM TRIM U7S
+ U7T3 TRIM TRIM TRIM U8S U8T3 TRIM TRIM TRIM U9S U9T3 TRIM TRIM TRIM U10S
+ U10T3 TRIM TRIM TRIM U11S U11T3 TRIM TRIM TRIM U12S U12T3 TRIM TRIM TRIM
+ U13S U13T3 TRIM TRIM TRIM U14S U14T3 TRIM TRIM TRIM U15S U15T3 TRIM TRIM
+ TRIM RS RT4 RT3 TRIM TRIM TRIM B3S B2S B1S B0S BXS VBN 0 csarray

* drain clamps
VTRIM  TRIM  0 0.3
VU1S   U1S   0 0.3
VU1T3  U1T3  0 0.3
VU2S   U2S   0 0.3
VU2T3  U2T3  0 0.3
VU3S   U3S   0 0.3
VU3T3  U3T3  0 0.3
VU4S   U4S   0 0.3
VU4T3  U4T3  0 0.3
VU5S   U5S   0 0.3
VU5T3  U5T3  0 0.3
VU6S   U6S   0 0.3
VU6T3  U6T3  0 0.3
VU7S   U7S   0 0.3
VU7T3  U7T3  0 0.3
VU8S   U8S   0 0.3
VU8T3  U8T3  0 0.3
VU9S   U9S   0 0.3
VU9T3  U9T3  0 0.3
VU10S  U10S  0 0.3
VU10T3 U10T3 0 0.3
VU11S  U11S  0 0.3
VU11T3 U11T3 0 0.3
VU12S  U12S  0 0.3
VU12T3 U12T3 0 0.3
VU13S  U13S  0 0.3
VU13T3 U13T3 0 0.3
VU14S  U14S  0 0.3
VU14T3 U14T3 0 0.3
VU15S  U15S  0 0.3
VU15T3 U15T3 0 0.3
VRS    RS    0 0.3
VRT4   RT4   0 0.3
VRT3   RT3   0 0.3
VB3S   B3S   0 0.3
VB2S   B2S   0 0.3
VB1S   B1S   0 0.3
VB0S   B0S   0 0.3
VBXS   BXS   0 0.3

.control
set num_threads=1
op

* mean over the 273 units
let total = 0
foreach net u1s u2s u3s u4s u5s u6s u7s u8s u9s u10s u11s u12s u13s u14s u15s
+ u1t3 u2t3 u3t3 u4t3 u5t3 u6t3 u7t3 u8t3 u9t3 u10t3 u11t3 u12t3 u13t3 u14t3 u15t3
+ rs rt4 rt3 b3s b2s b1s b0s bxs
  let total = total - i(v$net)
end
let unit = total / 273
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"

* deviation of each group, by count of units
let worst = 0

let count = 15
foreach net u1s u2s u3s u4s u5s u6s u7s u8s u9s u10s u11s u12s u13s u14s u15s
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

let count = 1
foreach net u1t3 u2t3 u3t3 u4t3 u5t3 u6t3 u7t3 u8t3 u9t3 u10t3 u11t3 u12t3 u13t3 u14t3 u15t3 rt3 b0s bxs
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

let count = 14
foreach net rs
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

let count = 2
foreach net rt4 b1s
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

let count = 8
foreach net b3s
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

let count = 4
foreach net b2s
  let dev = 100 * (-i(v$net) / count / unit - 1)
  echo "dev_pct_$net = $&dev"
  if abs(dev) > worst
    let worst = abs(dev)
  end
end

echo "unit_dev_pct = $&worst"
.endc

.end
