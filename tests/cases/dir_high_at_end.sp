* direction outputs high at either end of the record
* ------------------------------------------------------------------------------
* dir_high_at_end.sp   dir0 high from the start, dir1 high to the end
* ------------------------------------------------------------------------------
* dir0 passes VDD/2 on its way down at 100 ns, and dir1 on its way up at
* 13.5 us and stays high to the end of the record at 14 us.
.include fake_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xpix0  vdd    fake_pixel  rise=1.5u  fall=0.8u
Xpix1  vdd    fake_pixel  rise=0.7u  fall=1.2u

Vdir0  dir0   0  pwl(0 1.2  0.095u 1.2  0.105u 0  14u 0)
Vdir1  dir1   0  pwl(0 0  13.495u 0  13.505u 1.2  14u 1.2)

.control
tran 5n 14u
write dir_high_at_end.raw v(vdd) v(light)
+ v(xpix0.f) v(xpix0.r) v(xpix1.f) v(xpix1.r) v(dir0) v(dir1)
.endc
.end
