* fake pixel whose F edge is swapped
* ------------------------------------------------------------------------------
* swapped_edge.sp   F falls where it should rise
* ------------------------------------------------------------------------------
.include fake_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xpix0  vdd    fake_pixel     rise=1.5u  fall=0.8u
Xpix1  vdd    swapped_pixel  rise=1.5u  fall=0.8u

.control
tran 5n 14u
write swapped_edge.raw v(vdd) v(light) v(xpix0.f) v(xpix0.r) v(xpix1.f) v(xpix1.r)
.endc
.end
