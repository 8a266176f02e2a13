* reference bench of the drawn sokbias reference
* ------------------------------------------------------------------------------
* ref.sp   line change and start-up of the reference into the master input
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* The dc sweep runs on the dc value, the start-up run on the 1 us ramp. The
* high trim pin follows the supply, the low pins sit at 1 mV, all from t = 0.

Vsup    vdd      0        dc {vdd} pwl(0 0 1u {vdd})

Vtrim3  trim3_s  vdd      0
Vtrim2  trim2_s  0        1m
Vtrim1  trim1_s  0        1m
Vtrim0  trim0_s  0        1m
Rtrim3  trim3_s  trim3    1k
Rtrim2  trim2_s  trim2    1k
Rtrim1  trim1_s  trim1    1k
Rtrim0  trim0_s  trim0    1k

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

Xref    vdd 0 trim3 trim2 trim1 trim0 iout vbp vbpc sokbias_ref
Vmeter  iout     iin      0

* ------------------------------------------------------------------------------
* Master input, copy of unit 0 of sokbias_master at DSET 0
* ------------------------------------------------------------------------------
* Sizes as in cells/sokbias_master.sch. Keep them equal to the master's.

XMSW0A  iin   vdd  iw0  0  sg13_lv_nmos  w=0.3u   l=1u   ng=1   m=1
XMSW0B  iw0   vdd  ic0  0  sg13_lv_nmos  w=0.3u   l=1u   ng=1   m=1
XMCI0   ic0   iin  vgn  0  sg13_lv_nmos  w=12u    l=20u  ng=30  m=1
XMNI0   vgn   vgn  0    0  sg13_lv_nmos  w=60u    l=40u  ng=30  m=1

.nodeset v(vbp)=0.65 v(xref.ng)=0.2 v(vbpc)=0.55 v(iin)=0.15
.option method=gear reltol=1e-4
.csparam vdd_nominal={vdd}

.control
set num_threads=1
save vmeter#branch vsup#branch vdd

* line change over the supply range
dc Vsup 1.08 1.32 0.01
let iref = i(vmeter)
let inom = iref[12]
if inom lt 1e-7
  echo "ref: reference current at 1.2 V is only $&inom A"
  quit 1
end
let change = 100 * (vecmax(iref) - vecmin(iref)) / inom
echo "iref_change_pct = $&change"

* operating point at the held supply
op
let iop = i(vmeter)
let idd = -i(vsup) - iop
set iop = $&iop
let iout_ua = iop * 1e6
let idd_ua = idd * 1e6
echo "iout_ua = $&iout_ua"
echo "idd_ua = $&idd_ua"

* 1 us ramp, settling into 1% of the operating point
tran 10n 40u 0 50n uic
let t0 = 1u * 1.08 / vdd_nominal
let iref = i(vmeter)
let outside = abs(iref - $iop) gt 0.01 * $iop
let tout = vecmax(time * outside)
let tentry = vecmin(time + (time le tout))
let tend = vecmax(time)
if tout ge tend
  let settle = (tend - t0) * 1e6
else
  let settle = (tentry - t0) * 1e6
end
if settle gt 0
  echo "settle_us = $&settle"
else
  echo "settle_us = 0"
end
write ref.raw i(vmeter) v(vdd)
.endc
.end
