* ------------------------------------------------------------------------------
* row_bench.spice   supply, pins, photodiodes and loads of the row
* ------------------------------------------------------------------------------
* Each bench sets the light of pixel N on node lightN, in units of the lit
* level, and the parameter dset. Light currents are the bench model of the
* photodiode, not part of the row. The settling bench also ramps the supply
* (ramp) and moves DSET to dset_to at t_dset and back at t_back.

.include row/sokbias_row.spice

.param dset=0 dset_to={dset} t_dset=1 t_back=2 ramp=1n
.param dset1={floor(dset/2)} dset0={dset-2*floor(dset/2)}
.param dset1_to={floor(dset_to/2)} dset0_to={dset_to-2*floor(dset_to/2)}
.param lit=100n dark=0.5n cpd=50f vpin=0.5 cpad=0.5p vlow=1m

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

Vdd      vdd      0        pwl(0 {ramp > 1n ? 0 : vdd} {ramp} {vdd})

* trim code 1000, every pin at its level from t = 0
* A low pin sits at 1 mV, as a real driver does. A gate held at exactly
* 0 V behind 1 kOhm stalled the time step in the gate current of the kit's
* MOS model.
Vtrim3   trim3_s  0        {vdd}
Vtrim0   trim0_s  0        {vlow}
Rtrim3   trim3_s  trim3    1k
Rtrim2   trim0_s  trim2    1k
Rtrim1   trim0_s  trim1    1k
Rtrim0   trim0_s  trim0    1k

Vdset1   dset1_s  0        pwl(0 {vlow+(vdd-vlow)*dset1}    {t_dset} {vlow+(vdd-vlow)*dset1}
+                           {t_dset+1n} {vlow+(vdd-vlow)*dset1_to} {t_back} {vlow+(vdd-vlow)*dset1_to}
+                           {t_back+1n} {vlow+(vdd-vlow)*dset1})
Vdset0   dset0_s  0        pwl(0 {vlow+(vdd-vlow)*dset0}    {t_dset} {vlow+(vdd-vlow)*dset0}
+                           {t_dset+1n} {vlow+(vdd-vlow)*dset0_to} {t_back} {vlow+(vdd-vlow)*dset0_to}
+                           {t_back+1n} {vlow+(vdd-vlow)*dset0})
Rdset1   dset1_s  dset1    1k
Rdset0   dset0_s  dset0    1k

* test mode off
Vtest    test_s   0        {vlow}
Rinj_en  test_s   inj_en   1k
.subckt inj_pin pin off
R1 off pin 1k
C1 pin 0   {cpad}
.ends
Xinj0    inj0  test_s  inj_pin
Xinj1    inj1  test_s  inj_pin
Xinj2    inj2  test_s  inj_pin
Xinj3    inj3  test_s  inj_pin
Xinj4    inj4  test_s  inj_pin
Xinj5    inj5  test_s  inj_pin
Xinj6    inj6  test_s  inj_pin
Xinj7    inj7  test_s  inj_pin
Xinj8    inj8  test_s  inj_pin
Xinj9    inj9  test_s  inj_pin
Xinj10   inj10 test_s  inj_pin
Xinj11   inj11 test_s  inj_pin
Xinj12   inj12 test_s  inj_pin
Xinj13   inj13 test_s  inj_pin
Xinj14   inj14 test_s  inj_pin
Xinj15   inj15 test_s  inj_pin
Xinj16   inj16 test_s  inj_pin

* pad and wire on every control pin
Cpad_trim3  trim3  0  {cpad}
Cpad_trim2  trim2  0  {cpad}
Cpad_trim1  trim1  0  {cpad}
Cpad_trim0  trim0  0  {cpad}
Cpad_dset1  dset1  0  {cpad}
Cpad_dset0  dset0  0  {cpad}
Cpad_inj_en inj_en 0  {cpad}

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
