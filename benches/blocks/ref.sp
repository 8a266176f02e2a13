* shortest bench of the sokbias reference
* ------------------------------------------------------------------------------
* ref.sp   reference current and start-up, shortest run
* ------------------------------------------------------------------------------

* supply and trim code 1000
Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* reference into the master input
Xref vdd 0 trim3 trim2 trim1 trim0 iout vbp vbpc sokbias_ref
Vmeter iout iin 0
Xmaster vdd 0 iin dset1 dset0 inj_en
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbpi sokbias_master
Rdset1 dset1 0 1k
Rdset0 dset0 0 1k
Rinj inj_en 0 1k

.nodeset v(vbp)=0.65 v(xref.ng)=0.2 v(vbpc)=0.55 v(iin)=0.15
.option method=gear reltol=1e-4
.csparam vdd_nominal={vdd}

.control
set num_threads=1
save vmeter#branch vsup#branch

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
.endc
.end
