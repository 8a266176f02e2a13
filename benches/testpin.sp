* test pin bench of the sokbias reference and test mirror
* ------------------------------------------------------------------------------
* testpin.sp   copy error of the test mirror against IOUT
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
