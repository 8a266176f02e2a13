* fake pixel whose restored edge falls after the next light pulse starts
* ------------------------------------------------------------------------------
* restored_late_fbr.sp   FBR of pixel 1 falls 0.5 us into the second pulse
* ------------------------------------------------------------------------------
.include restored_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  9u 0  9.01u 1  14u 1)
Xpix0  vdd    restored_pixel  rise=1.5u  fall=0.8u  logic=0.95u
Xpix1  vdd    restored_pixel  rise=1.5u  fall=0.8u  logic=3.5u

.control
tran 5n 14u
write restored_late_fbr.raw v(vdd) v(light)
+ v(xpix0.f) v(xpix0.r) v(xpix0.fbr) v(xpix1.f) v(xpix1.r) v(xpix1.fbr)
.endc
.end
