* fake row with one direction output left out of the record
* ------------------------------------------------------------------------------
* dir_missing.sp   dir0 and dir2 written, dir1 not
* ------------------------------------------------------------------------------
.include fake_pixel.spice

Vdd    vdd    0  1.2
Vlight light  0  pwl(0 0  1u 0  1.01u 1  6u 1  6.01u 0  14u 0)
Xrow   vdd    fake_row

Vdir0  dir0   0  pwl(0 0  2u 0  2.01u 1.2  2.15u 1.2  2.16u 0  14u 0)
Vdir1  dir1   0  0
Vdir2  dir2   0  0

.control
tran 5n 14u
write dir_missing.raw v(vdd) v(light)
+ v(xrow.xpix0.f) v(xrow.xpix0.r) v(xrow.xpix1.f) v(xrow.xpix1.r) v(xrow.xpix2.f) v(xrow.xpix2.r)
+ v(dir0) v(dir2)
.endc
.end
