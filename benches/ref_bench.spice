* ------------------------------------------------------------------------------
* ref_bench.spice   reference into the master input, trim code 1000
* ------------------------------------------------------------------------------
* The deck that includes this file supplies node vdd. IOUT reaches the
* master's input through the ammeter Vmeter. The master runs at DSET 0 with
* INJ_EN low and every leg tied to its rail.

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Every pin sits at its level from t = 0. A high pin follows the supply
* (its source is referred to vdd), a low pin sits at 1 mV, as a real driver
* does: a gate held at exactly 0 V behind 1 kOhm stalled the time step in
* the gate current of the kit's MOS model. A trim search sets another code
* with alter on Vtrim3 to Vtrim0, minding the node that each is referred to.

Vtrim3  trim3_s  vdd      0
Vtrim2  trim2_s  0        1m
Vtrim1  trim1_s  0        1m
Vtrim0  trim0_s  0        1m
Rtrim3  trim3_s  trim3    1k
Rtrim2  trim2_s  trim2    1k
Rtrim1  trim1_s  trim1    1k
Rtrim0  trim0_s  trim0    1k

Vpins   pins_s   0        1m
Rdset1  pins_s   dset1    1k
Rdset0  pins_s   dset0    1k
Rinj    pins_s   inj_en   1k

* ------------------------------------------------------------------------------
* Reference into the master
* ------------------------------------------------------------------------------

Xref    vdd 0 trim3 trim2 trim1 trim0 iout vbp vbpc sokbias_ref
Vmeter  iout     iin      0
Xmaster vdd 0 iin dset1 dset0 inj_en
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbpi sokbias_master
