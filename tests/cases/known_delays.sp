* known delays of three fake pixels
* ------------------------------------------------------------------------------
* known_delays.sp   programmed rise and fall delays
* ------------------------------------------------------------------------------
.include fake_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xrow   vdd    fake_row

.control
tran 5n 14u
write known_delays.raw v(vdd) v(light) v(xrow.xpix0.f) v(xrow.xpix0.r) v(xrow.xpix1.f) v(xrow.xpix1.r) v(xrow.xpix2.f) v(xrow.xpix2.r)
.endc
.end
