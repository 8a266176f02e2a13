* ------------------------------------------------------------------------------
* ref_bench.spice   reference into the master input, trim code 1000
* ------------------------------------------------------------------------------
* The deck that includes this file supplies vdd. IOUT reaches the master's
* input through the ammeter Vmeter. The master runs at DSET 0 with INJ_EN
* low and every leg tied to its rail.

Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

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
