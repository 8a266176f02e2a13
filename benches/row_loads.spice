* ------------------------------------------------------------------------------
* row_loads.spice   row, photodiodes, DIR loads and tester pin
* ------------------------------------------------------------------------------

* tester pin held through 100 Ohm
Vpin     pin_s    0        {vpin}
Rpin     pin_s    ipin     100

* ------------------------------------------------------------------------------
* Row
* ------------------------------------------------------------------------------

Xrow vdd 0 trim3 trim2 trim1 trim0 dset1 dset0 inj_en
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16
+ ipin
+ dir0 dir1 dir2 dir3 dir4 dir5 dir6 dir7 dir8 dir9 dir10 dir11 dir12 dir13 dir14 dir15
+ sokbias_row

* Newton from zero misses the operating point of the row, and at DSET 3 with
* mismatch gmin and source stepping can miss it too, so the dark state is
* given as a guess.
.include benches/row_nodeset.spice

* ------------------------------------------------------------------------------
* Photodiodes
* ------------------------------------------------------------------------------

.subckt photodiode vdd pd light
Glight   vdd  pd  light  0  {lit}
Idark    vdd  pd  {dark}
Cpd      pd   0   {cpd}
.ends

Xpd0     vdd pd0  light0  photodiode
Xpd1     vdd pd1  light1  photodiode
Xpd2     vdd pd2  light2  photodiode
Xpd3     vdd pd3  light3  photodiode
Xpd4     vdd pd4  light4  photodiode
Xpd5     vdd pd5  light5  photodiode
Xpd6     vdd pd6  light6  photodiode
Xpd7     vdd pd7  light7  photodiode
Xpd8     vdd pd8  light8  photodiode
Xpd9     vdd pd9  light9  photodiode
Xpd10    vdd pd10 light10 photodiode
Xpd11    vdd pd11 light11 photodiode
Xpd12    vdd pd12 light12 photodiode
Xpd13    vdd pd13 light13 photodiode
Xpd14    vdd pd14 light14 photodiode
Xpd15    vdd pd15 light15 photodiode
Xpd16    vdd pd16 light16 photodiode

* ------------------------------------------------------------------------------
* DIR loads
* ------------------------------------------------------------------------------
* The clock pin of the capture flop (sg13g2_dfrbp_1) enters one inverter of
* inv_1 size, so that inverter alone stands in for the flop. It keeps 544
* flop devices out of every row run.

.subckt capture dir vdd
X1 clkneg dir vdd 0 sg13g2_inv_1
.ends

Xcap0     dir0   vdd  capture
Xcap1     dir1   vdd  capture
Xcap2     dir2   vdd  capture
Xcap3     dir3   vdd  capture
Xcap4     dir4   vdd  capture
Xcap5     dir5   vdd  capture
Xcap6     dir6   vdd  capture
Xcap7     dir7   vdd  capture
Xcap8     dir8   vdd  capture
Xcap9     dir9   vdd  capture
Xcap10    dir10  vdd  capture
Xcap11    dir11  vdd  capture
Xcap12    dir12  vdd  capture
Xcap13    dir13  vdd  capture
Xcap14    dir14  vdd  capture
Xcap15    dir15  vdd  capture
