* direction bench of the sokbias row
* ------------------------------------------------------------------------------
* direction.sp   light edge swept left then right
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The edge moves one pixel per microsecond. After the left sweep every pixel
* goes dark at once and the row gets 24 us before the right sweep, so the
* spurious S pulses of that step fall outside both windows. The run ends at
* least 1 us after the restored R edge of the last pixel at ss_cold, DSET 3.

.param step=1u edge=10n
.param t_null={5u}
.param t_dark={t_null+16*step+2u+dset*step}
.param t_pref={t_dark+24u}
.param t_end={t_pref+16*step+2u+(dset+1)*1.5u}
.csparam step={step} t_null={t_null} t_dark={t_dark} t_pref={t_pref} t_end={t_end}
.csparam supply={vdd}

.subckt sweep light index=0
Vlight light 0 pwl(0 0  {t_null+(16-index)*step} 0  {t_null+(16-index)*step+edge} 1
+                  {t_dark} 1  {t_dark+edge} 0
+                  {t_pref+index*step} 0  {t_pref+index*step+edge} 1  {t_end} 1)
.ends

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
Xlight0   light0   sweep index=0
Xlight1   light1   sweep index=1
Xlight2   light2   sweep index=2
Xlight3   light3   sweep index=3
Xlight4   light4   sweep index=4
Xlight5   light5   sweep index=5
Xlight6   light6   sweep index=6
Xlight7   light7   sweep index=7
Xlight8   light8   sweep index=8
Xlight9   light9   sweep index=9
Xlight10  light10  sweep index=10
Xlight11  light11  sweep index=11
Xlight12  light12  sweep index=12
Xlight13  light13  sweep index=13
Xlight14  light14  sweep index=14
Xlight15  light15  sweep index=15
Xlight16  light16  sweep index=16

.save v(vdd) v(dir0) v(dir1) v(dir2) v(dir3) v(dir4) v(dir5) v(dir6) v(dir7)
+ v(dir8) v(dir9) v(dir10) v(dir11) v(dir12) v(dir13) v(dir14) v(dir15)
+ v(light0) v(light16)
.save v(xrow.xpix0.t) v(xrow.xpix0.s) v(xrow.xpix0.fbr) v(xrow.xpix0.rbr) v(xrow.xpix0.r)
.save v(xrow.xpix1.t) v(xrow.xpix1.s) v(xrow.xpix1.fbr) v(xrow.xpix1.rbr) v(xrow.xpix1.r)
.save v(xrow.xpix2.t) v(xrow.xpix2.s) v(xrow.xpix2.fbr) v(xrow.xpix2.rbr) v(xrow.xpix2.r)
.save v(xrow.xpix3.t) v(xrow.xpix3.s) v(xrow.xpix3.fbr) v(xrow.xpix3.rbr) v(xrow.xpix3.r)
.save v(xrow.xpix4.t) v(xrow.xpix4.s) v(xrow.xpix4.fbr) v(xrow.xpix4.rbr) v(xrow.xpix4.r)
.save v(xrow.xpix5.t) v(xrow.xpix5.s) v(xrow.xpix5.fbr) v(xrow.xpix5.rbr) v(xrow.xpix5.r)
.save v(xrow.xpix6.t) v(xrow.xpix6.s) v(xrow.xpix6.fbr) v(xrow.xpix6.rbr) v(xrow.xpix6.r)
.save v(xrow.xpix7.t) v(xrow.xpix7.s) v(xrow.xpix7.fbr) v(xrow.xpix7.rbr) v(xrow.xpix7.r)
.save v(xrow.xpix8.t) v(xrow.xpix8.s) v(xrow.xpix8.fbr) v(xrow.xpix8.rbr) v(xrow.xpix8.r)
.save v(xrow.xpix9.t) v(xrow.xpix9.s) v(xrow.xpix9.fbr) v(xrow.xpix9.rbr) v(xrow.xpix9.r)
.save v(xrow.xpix10.t) v(xrow.xpix10.s) v(xrow.xpix10.fbr) v(xrow.xpix10.rbr) v(xrow.xpix10.r)
.save v(xrow.xpix11.t) v(xrow.xpix11.s) v(xrow.xpix11.fbr) v(xrow.xpix11.rbr) v(xrow.xpix11.r)
.save v(xrow.xpix12.t) v(xrow.xpix12.s) v(xrow.xpix12.fbr) v(xrow.xpix12.rbr) v(xrow.xpix12.r)
.save v(xrow.xpix13.t) v(xrow.xpix13.s) v(xrow.xpix13.fbr) v(xrow.xpix13.rbr) v(xrow.xpix13.r)
.save v(xrow.xpix14.t) v(xrow.xpix14.s) v(xrow.xpix14.fbr) v(xrow.xpix14.rbr) v(xrow.xpix14.r)
.save v(xrow.xpix15.t) v(xrow.xpix15.s) v(xrow.xpix15.fbr) v(xrow.xpix15.rbr) v(xrow.xpix15.r)
.save v(xrow.xpix16.r)

.control
* The bias lines settle through nanoamperes in tens of microseconds. Where
* the operating point does not converge, ngspice finds it with a transient,
* which must then run long enough for the bias to settle before t = 0.
optran 1 1 1 1u 300u 0
tran 5n $&t_end 0 $&tmax

* ------------------------------------------------------------------------------
* Pulse counts
* ------------------------------------------------------------------------------
* A pixel pulses when its DIR passes VDD/2 inside the sweep window. The null
* window closes when every pixel goes dark. The printed widths are the DIR
* area over VDD, so a partial glitch shows as a short width.

let half      = supply/2
let preferred = 0
let null      = 0
let lead_min  = 1
let window_min = 1
let pulse_min = 1
let rb_last = 0
let i = 0
while i < 16
  set idx = "$&i"
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_pref to=$&t_end
  meas tran area integ v(dir$&i) from=$&t_pref to=$&t_end
  let pref_ns = area/supply*1e9
  if dmax gt half
    let preferred = preferred + 1
  end
  if area/supply lt pulse_min
    let pulse_min = area/supply
  end
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_null to=$&t_dark
  meas tran area integ v(dir$&i) from=$&t_null to=$&t_dark
  let null_ns = area/supply*1e9
  if dmax gt half
    let null = null + 1
  end
  echo "pixel $&i  preferred $&pref_ns ns  null $&null_ns ns"

* lead of S falling over T rising as pixel i lights in the null sweep
  let t_lit = t_null + (16 - i)*step
  let s_fall = 1
  let t_rise = -1
  meas tran s_fall when v(xrow.xpix{$idx}.s)=$&half fall=1 from=$&t_lit to=$&t_dark
  meas tran t_rise when v(xrow.xpix{$idx}.t)=$&half rise=1 from=$&t_lit to=$&t_dark
  let lead = t_rise - s_fall
  if lead lt lead_min
    let lead_min = lead
  end

* window of the restored FB edge rising before RB's as pixel i lights in the
* preferred sweep
  let t_lit = t_pref + i*step
  let fb_on = 1
  let rb_on = -1
  meas tran fb_on when v(xrow.xpix{$idx}.fbr)=$&half rise=1 from=$&t_lit to=$&t_end
  meas tran rb_on when v(xrow.xpix{$idx}.rbr)=$&half rise=1 from=$&t_lit to=$&t_end
  let window = rb_on - fb_on
  if rb_on gt rb_last
    let rb_last = rb_on
  end
  if window lt window_min
    let window_min = window
  end
  let i = i + 1
end

* recovery, all dark until the last R is back above VDD/2
* A pixel whose R is still low at the preferred sweep counts the whole gap,
* and one whose R never went low counts nothing.
let back_last = t_dark
let i = 0
while i < 17
  set idx = "$&i"
  meas tran r_end find v(xrow.xpix{$idx}.r) at=$&t_pref
  let r_back = t_dark
  if r_end lt half
    let r_back = t_pref
  else
    meas tran r_back when v(xrow.xpix{$idx}.r)=$&half rise=last from=$&t_dark to=$&t_pref
  end
  if r_back gt back_last
    let back_last = r_back
  end
  let i = i + 1
end

let dir_errors   = 16 - preferred + null
let null_lead_ns = lead_min*1e9
let t_window_ns  = window_min*1e9
let recovery_us  = (back_last - t_dark)*1e6
let pulse_min_ns = pulse_min*1e9
let end_margin_us = (t_end - rb_last)*1e6
echo "preferred_pixels = $&preferred"
echo "null_pixels = $&null"
echo "dir_errors = $&dir_errors"
echo "null_lead_ns = $&null_lead_ns"
echo "t_window_ns = $&t_window_ns"
echo "recovery_us = $&recovery_us"
echo "pulse_min_ns = $&pulse_min_ns"
echo "end_margin_us = $&end_margin_us"
.endc
.end
