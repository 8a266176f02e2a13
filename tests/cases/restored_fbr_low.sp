* fake pixel whose restored edge is low at light-off
* ------------------------------------------------------------------------------
* restored_fbr_low.sp   FBR with the polarity of F
* ------------------------------------------------------------------------------
.include restored_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xpix0  vdd    restored_pixel      rise=1.5u  fall=0.8u  logic=0.95u
Xpix1  vdd    restored_low_pixel  rise=1.5u  fall=0.8u  logic=0.95u

.control
tran 5n 14u
write restored_fbr_low.raw v(vdd) v(light)
+ v(xpix0.f) v(xpix0.r) v(xpix0.fbr) v(xpix1.f) v(xpix1.r) v(xpix1.fbr)
.endc
.end
