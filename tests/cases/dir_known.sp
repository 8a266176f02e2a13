* known direction pulses of four fake pixels
* ------------------------------------------------------------------------------
* dir_known.sp   one 150 ns pulse on dir0, 40 and 411 ns on dir3
* ------------------------------------------------------------------------------
* Every pulse has 10 ns ramps, so its width at VDD/2 is the time from the
* start of its rising ramp to the start of its falling ramp.
.include fake_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xpix0  vdd    fake_pixel  rise=1.5u  fall=0.8u
Xpix1  vdd    fake_pixel  rise=0.7u  fall=1.2u
Xpix2  vdd    fake_pixel  rise=2.0u  fall=3.0u
Xpix3  vdd    fake_pixel  rise=1.0u  fall=1.0u

Vdir0  dir0   0  pwl(0 0  2u 0  2.01u 1.2  2.15u 1.2  2.16u 0  14u 0)
Vdir1  dir1   0  0
Vdir2  dir2   0  0
Vdir3  dir3   0  pwl(0 0  3u 0  3.01u 1.2  3.04u 1.2  3.05u 0
+                       7u 0  7.01u 1.2  7.411u 1.2  7.421u 0  14u 0)

.control
tran 5n 14u
write dir_known.raw v(vdd) v(light)
+ v(xpix0.f) v(xpix0.r) v(xpix1.f) v(xpix1.r) v(xpix2.f) v(xpix2.r) v(xpix3.f) v(xpix3.r)
+ v(dir0) v(dir1) v(dir2) v(dir3)
.endc
.end
