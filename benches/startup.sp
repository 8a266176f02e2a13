* start-up bench of the sokbias reference
* ------------------------------------------------------------------------------
* startup.sp   settling of the reference after a fast and a slow supply ramp
* ------------------------------------------------------------------------------

* supply ramp to vfinal, end time tramp
.param tramp=1u vfinal={vdd}
Vsup vdd 0 dc {vfinal} pwl(0 0 {tramp} {vfinal})

* reference into the master input
.include benches/ref_bench.spice

* on state, for the operating point at the held supply only
.nodeset v(vbp)=0.65 v(xref.ng)=0.2 v(vbpc)=0.55 v(iin)=0.15

.option method=gear reltol=1e-4
.csparam vdd_nominal={vdd}

.control
set num_threads=1
save vmeter#branch
let vdd_a = vdd_nominal
set vnom = $&vdd_a

* run (a): 0 V to vdd in 1 us
alterparam tramp = 1u
alterparam vfinal = $vnom
reset
op
let iop_ua = i(vmeter) * 1e6
let t0_us = 1.08 / $vnom
echo "iop_ua_ramp_1us = $&iop_ua"
echo "t0_us_ramp_1us = $&t0_us"
tran 10n 120u 0 50n uic
write ramp_1us.raw i(vmeter)

* run (b): slope of a 10 ms ramp to vdd, held at 1.08 V
let tramp_b = 10m * 1.08 / $vnom
set tramp_b = $&tramp_b
let tstop_b = tramp_b + 150u
set tstop_b = $&tstop_b
alterparam tramp = $tramp_b
alterparam vfinal = 1.08
reset
op
let iop_ua = i(vmeter) * 1e6
let t0_us = $tramp_b * 1e6
echo "iop_ua_ramp_10ms = $&iop_ua"
echo "t0_us_ramp_10ms = $&t0_us"
tran 1u $tstop_b 0 1u uic
write ramp_10ms.raw i(vmeter)
.endc
.end
