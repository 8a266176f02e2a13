* ------------------------------------------------------------------------------
* row_bench.spice   row fixture with the test mode off
* ------------------------------------------------------------------------------
.include benches/row_pins.spice

* test mode off, every test pin low through 1 kOhm with its pad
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

* The trim and DSET pads come before the INJ_EN pad, in the order that the
* sign-off figures of the row were taken with.
.include benches/row_pads.spice
Cpad_inj_en inj_en 0  {cpad}

.include benches/row_loads.spice
