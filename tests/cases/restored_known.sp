* known restored fall delays of three fake pixels
* ------------------------------------------------------------------------------
* restored_known.sp   programmed delays at F and at FBR
* ------------------------------------------------------------------------------
.include restored_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xrow   vdd    restored_row

.control
tran 5n 14u
write restored_known.raw v(vdd) v(light)
+ v(xrow.xpix0.f) v(xrow.xpix0.r) v(xrow.xpix0.fbr)
+ v(xrow.xpix1.f) v(xrow.xpix1.r) v(xrow.xpix1.fbr)
+ v(xrow.xpix2.f) v(xrow.xpix2.r) v(xrow.xpix2.fbr)
.endc
.end
