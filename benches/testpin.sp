* test pin bench of the sokbias reference and test mirror
* ------------------------------------------------------------------------------
* testpin.sp   copy error of the test mirror against IOUT
* ------------------------------------------------------------------------------

* supply
Vsup vdd 0 {vdd}

* reference into the master input
.include benches/ref_bench.spice

* test mirror into the tester pin
Xtest vdd vbp vbpc ipin sokbias_testmirror
Rpin ipin pin 100
Vpin pin 0 0.5

.control
set num_threads=1
dc Vpin 0.2 0.8 0.02
let iref = i(Vmeter)
let ipin = i(Vpin)
if vecmin(iref) lt 1e-7
  echo "testpin: reference current below 0.1 uA"
  quit 1
end
let err = 100 * vecmax(abs(ipin / iref - 1))
echo "copy_err_pct = $&err"
.endc
.end
