* line bench of the sokbias reference
* ------------------------------------------------------------------------------
* line.sp   reference current over the supply range
* ------------------------------------------------------------------------------

* supply
Vsup vdd 0 {vdd}

* reference into the master input
.include benches/ref_bench.spice

.control
set num_threads=1
dc Vsup 1.08 1.32 0.01
write line.raw i(vmeter)
let iref = i(Vmeter)
let inom = iref[12]
if inom < 1e-7
  echo "line: reference current at 1.2 V is only $&inom A"
  quit 1
end
let change = 100 * (vecmax(iref) - vecmin(iref)) / inom
let inom_ua = inom * 1e6
echo "iref_ua = $&inom_ua"
echo "iref_change_pct = $&change"
.endc
.end
