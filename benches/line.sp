* line bench of the sokbias reference
* ------------------------------------------------------------------------------
* line.sp   reference current over the supply range
* ------------------------------------------------------------------------------

* supply and trim code 1000
Vsup vdd 0 {vdd}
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

.control
set num_threads=1
dc Vsup 1.08 1.32 0.01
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
