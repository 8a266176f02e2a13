* mismatch bench of the sokbias row
* ------------------------------------------------------------------------------
* mismatch.sp   one light step on every pixel at once
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The light goes on on every pixel at once, stays on until every R has
* fallen, then goes off on every pixel at once, and the run ends once every
* F, FBR and R is back. The post step reads the delays at F and at the
* restored edge of F, and the DIR pulses of both global steps, from
* run.raw. Each span is the last crossing of any pixel at ss_cold with the
* present pixel plus at least 1.5 us (design note 4.8): R falls by 2.18 us
* after light-on at DSET 0 and by 8.28 us at DSET 3, and the last of F, FBR
* and R crosses 1.37 us and 5.84 us after light-off. F is settled within
* 0.9 us of light-on, so its state at light-off does not depend on the span.

.param edge=10n
.param t_on={5u}
.param t_off={t_on+2u+2u*(dset+1)}
.param t_end={t_off+2u+1.5u*(dset+1)}
.csparam t_end={t_end}

.subckt step light
Vlight light 0 pwl(0 0  {t_on} 0  {t_on+edge} 1  {t_off} 1  {t_off+edge} 0  {t_end} 0)
.ends

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
Xlight0   light0   step
Xlight1   light1   step
Xlight2   light2   step
Xlight3   light3   step
Xlight4   light4   step
Xlight5   light5   step
Xlight6   light6   step
Xlight7   light7   step
Xlight8   light8   step
Xlight9   light9   step
Xlight10  light10  step
Xlight11  light11  step
Xlight12  light12  step
Xlight13  light13  step
Xlight14  light14  step
Xlight15  light15  step
Xlight16  light16  step

.control
save v(vdd) v(light0) v(light1) v(light2) v(light3) v(light4) v(light5) v(light6) v(light7) v(light8) v(light9) v(light10) v(light11) v(light12) v(light13) v(light14) v(light15) v(light16)
save v(xrow.xpix0.f) v(xrow.xpix0.r) v(xrow.xpix0.fbr)
save v(xrow.xpix1.f) v(xrow.xpix1.r) v(xrow.xpix1.fbr)
save v(xrow.xpix2.f) v(xrow.xpix2.r) v(xrow.xpix2.fbr)
save v(xrow.xpix3.f) v(xrow.xpix3.r) v(xrow.xpix3.fbr)
save v(xrow.xpix4.f) v(xrow.xpix4.r) v(xrow.xpix4.fbr)
save v(xrow.xpix5.f) v(xrow.xpix5.r) v(xrow.xpix5.fbr)
save v(xrow.xpix6.f) v(xrow.xpix6.r) v(xrow.xpix6.fbr)
save v(xrow.xpix7.f) v(xrow.xpix7.r) v(xrow.xpix7.fbr)
save v(xrow.xpix8.f) v(xrow.xpix8.r) v(xrow.xpix8.fbr)
save v(xrow.xpix9.f) v(xrow.xpix9.r) v(xrow.xpix9.fbr)
save v(xrow.xpix10.f) v(xrow.xpix10.r) v(xrow.xpix10.fbr)
save v(xrow.xpix11.f) v(xrow.xpix11.r) v(xrow.xpix11.fbr)
save v(xrow.xpix12.f) v(xrow.xpix12.r) v(xrow.xpix12.fbr)
save v(xrow.xpix13.f) v(xrow.xpix13.r) v(xrow.xpix13.fbr)
save v(xrow.xpix14.f) v(xrow.xpix14.r) v(xrow.xpix14.fbr)
save v(xrow.xpix15.f) v(xrow.xpix15.r) v(xrow.xpix15.fbr)
save v(xrow.xpix16.f) v(xrow.xpix16.r) v(xrow.xpix16.fbr)
save v(dir0) v(dir1) v(dir2) v(dir3) v(dir4) v(dir5) v(dir6) v(dir7)
save v(dir8) v(dir9) v(dir10) v(dir11) v(dir12) v(dir13) v(dir14) v(dir15)
* The bias lines settle through nanoamperes in tens of microseconds. Where
* the operating point does not converge, ngspice finds it with a transient,
* which must then run long enough for the bias to settle before t = 0.
optran 1 1 1 1u 300u 0
tran 5n $&t_end 0 $&tmax
write run.raw
.endc
.end
