* direction bench of the sokbias row
* ------------------------------------------------------------------------------
* direction.sp   a bright bar swept through the row each way
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* A bright bar moves one pixel per step, first from pixel 16 to pixel 0 (the
* null direction), then from pixel 0 to pixel 16 (the preferred direction),
* so every pixel sees a light-on edge and then a dark edge moving each way.
* The bar lasts longer than a pixel's light-on response (R's restored edge
* comes about 6.4 us after the light at ss_cold, DSET 3), so each pixel is
* settled lit when its dark edge comes. The preferred bar reaches pixel 0
* 24 us after the null bar has left it, the gap that the recovery of R must
* fit (the sequencer waits 32 TCLK cycles). The run ends at least 1 us after
* the last restored edge of pixel 15's light-off at ss_cold, DSET 3.

.param step=1u edge=10n
.param bar={2.5u+(dset+1)*1.5u}
.param t_null={5u}
.param t_pref={t_null+16*step+bar+24u}
.param t_end={t_pref+16*step+bar+2u+(dset+1)*1.5u}
.csparam step={step} bar={bar} t_null={t_null} t_pref={t_pref} t_end={t_end}
.csparam supply={vdd}

* light of the pixel at index: the null bar, then the preferred bar
.subckt sweep light index=0
Vlight light 0 pwl(0 0
+   {t_null+(16-index)*step} 0      {t_null+(16-index)*step+edge} 1
+   {t_null+(16-index)*step+bar} 1  {t_null+(16-index)*step+bar+edge} 0
+   {t_pref+index*step} 0           {t_pref+index*step+edge} 1
+   {t_pref+index*step+bar} 1       {t_pref+index*step+bar+edge} 0  {t_end} 0)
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
.save v(xrow.xpix0.t) v(xrow.xpix0.s) v(xrow.xpix0.fbr) v(xrow.xpix0.rbr) v(xrow.xpix0.r) v(xrow.xpix0.fpbr)
.save v(xrow.xpix1.t) v(xrow.xpix1.s) v(xrow.xpix1.fbr) v(xrow.xpix1.rbr) v(xrow.xpix1.r) v(xrow.xpix1.fpbr)
.save v(xrow.xpix2.t) v(xrow.xpix2.s) v(xrow.xpix2.fbr) v(xrow.xpix2.rbr) v(xrow.xpix2.r) v(xrow.xpix2.fpbr)
.save v(xrow.xpix3.t) v(xrow.xpix3.s) v(xrow.xpix3.fbr) v(xrow.xpix3.rbr) v(xrow.xpix3.r) v(xrow.xpix3.fpbr)
.save v(xrow.xpix4.t) v(xrow.xpix4.s) v(xrow.xpix4.fbr) v(xrow.xpix4.rbr) v(xrow.xpix4.r) v(xrow.xpix4.fpbr)
.save v(xrow.xpix5.t) v(xrow.xpix5.s) v(xrow.xpix5.fbr) v(xrow.xpix5.rbr) v(xrow.xpix5.r) v(xrow.xpix5.fpbr)
.save v(xrow.xpix6.t) v(xrow.xpix6.s) v(xrow.xpix6.fbr) v(xrow.xpix6.rbr) v(xrow.xpix6.r) v(xrow.xpix6.fpbr)
.save v(xrow.xpix7.t) v(xrow.xpix7.s) v(xrow.xpix7.fbr) v(xrow.xpix7.rbr) v(xrow.xpix7.r) v(xrow.xpix7.fpbr)
.save v(xrow.xpix8.t) v(xrow.xpix8.s) v(xrow.xpix8.fbr) v(xrow.xpix8.rbr) v(xrow.xpix8.r) v(xrow.xpix8.fpbr)
.save v(xrow.xpix9.t) v(xrow.xpix9.s) v(xrow.xpix9.fbr) v(xrow.xpix9.rbr) v(xrow.xpix9.r) v(xrow.xpix9.fpbr)
.save v(xrow.xpix10.t) v(xrow.xpix10.s) v(xrow.xpix10.fbr) v(xrow.xpix10.rbr) v(xrow.xpix10.r) v(xrow.xpix10.fpbr)
.save v(xrow.xpix11.t) v(xrow.xpix11.s) v(xrow.xpix11.fbr) v(xrow.xpix11.rbr) v(xrow.xpix11.r) v(xrow.xpix11.fpbr)
.save v(xrow.xpix12.t) v(xrow.xpix12.s) v(xrow.xpix12.fbr) v(xrow.xpix12.rbr) v(xrow.xpix12.r) v(xrow.xpix12.fpbr)
.save v(xrow.xpix13.t) v(xrow.xpix13.s) v(xrow.xpix13.fbr) v(xrow.xpix13.rbr) v(xrow.xpix13.r) v(xrow.xpix13.fpbr)
.save v(xrow.xpix14.t) v(xrow.xpix14.s) v(xrow.xpix14.fbr) v(xrow.xpix14.rbr) v(xrow.xpix14.r) v(xrow.xpix14.fpbr)
.save v(xrow.xpix15.t) v(xrow.xpix15.s) v(xrow.xpix15.fbr) v(xrow.xpix15.rbr) v(xrow.xpix15.r) v(xrow.xpix15.fpbr)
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
* Pixel i has four windows: the null light-on window from the start of the
* null bar to its own dark edge, the null dark window from there to its
* light in the preferred bar, the preferred light-on window to its own dark
* edge, and the preferred dark window to the end of the run. A pixel
* pulses in a window when its DIR passes VDD/2 there. The printed widths
* are the DIR area over VDD, so a partial glitch shows as a short width.

let half      = supply/2
let preferred = 0
let null      = 0
let dark_preferred = 0
let dark_null = 0
let lead_min  = 1
let dark_lead_min = 1
let window_min = 1
let pulse_min = 1
let dark_pulse_min = 1
let end_min = 1
let i = 0
while i < 16
  set idx = "$&i"
  let t_a = t_null + (16 - i)*step
  let t_b = t_a + bar
  let t_c = t_pref + i*step
  let t_d = t_c + bar
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_c to=$&t_d
  meas tran area integ v(dir$&i) from=$&t_c to=$&t_d
  let pref_ns = area/supply*1e9
  if dmax gt half
    let preferred = preferred + 1
  end
  if area/supply lt pulse_min
    let pulse_min = area/supply
  end
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_null to=$&t_b
  meas tran area integ v(dir$&i) from=$&t_null to=$&t_b
  let null_ns = area/supply*1e9
  if dmax gt half
    let null = null + 1
  end
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_d to=$&t_end
  meas tran area integ v(dir$&i) from=$&t_d to=$&t_end
  let dark_pref_ns = area/supply*1e9
  if dmax gt half
    let dark_preferred = dark_preferred + 1
  end
  if area/supply lt dark_pulse_min
    let dark_pulse_min = area/supply
  end
  let dmax = 0
  let area = 0
  meas tran dmax max v(dir$&i) from=$&t_b to=$&t_c
  meas tran area integ v(dir$&i) from=$&t_b to=$&t_c
  let dark_null_ns = area/supply*1e9
  if dmax gt half
    let dark_null = dark_null + 1
  end
  echo "pixel $&i  preferred $&pref_ns ns  null $&null_ns ns  dark preferred $&dark_pref_ns ns  dark null $&dark_null_ns ns"

* lead of S falling over T rising as pixel i lights in the null bar
  let s_fall = 1
  let t_rise = -1
  meas tran s_fall when v(xrow.xpix{$idx}.s)=$&half fall=1 from=$&t_a to=$&t_b
  meas tran t_rise when v(xrow.xpix{$idx}.t)=$&half rise=1 from=$&t_a to=$&t_b
  let lead = t_rise - s_fall
  if lead lt lead_min
    let lead_min = lead
  end

* lead of FPBR falling (F' recovered, S low) over T rising as pixel i goes
* dark in the null bar
  let fp_back = 1
  let t_rise = -1
  meas tran fp_back when v(xrow.xpix{$idx}.fpbr)=$&half fall=1 from=$&t_b to=$&t_c
  meas tran t_rise when v(xrow.xpix{$idx}.t)=$&half rise=1 from=$&t_b to=$&t_c
  let lead = t_rise - fp_back
  if lead lt dark_lead_min
    let dark_lead_min = lead
  end

* window of the restored FB edge rising before RB's as pixel i lights in the
* preferred bar, and the time left from RB's edge to the pixel's dark edge
  let fb_on = 1
  let rb_on = -1
  meas tran fb_on when v(xrow.xpix{$idx}.fbr)=$&half rise=1 from=$&t_c to=$&t_d
  meas tran rb_on when v(xrow.xpix{$idx}.rbr)=$&half rise=1 from=$&t_c to=$&t_d
  let window = rb_on - fb_on
  if window lt window_min
    let window_min = window
  end
  let margin = t_d - rb_on
  if margin lt end_min
    let end_min = margin
  end

* time left from the last restored edge of pixel i's light-off in the
* preferred bar to the end of the run
  let fb_off = t_end
  let rb_off = t_end
  meas tran fb_off when v(xrow.xpix{$idx}.fbr)=$&half fall=last from=$&t_d to=$&t_end
  meas tran rb_off when v(xrow.xpix{$idx}.rbr)=$&half fall=last from=$&t_d to=$&t_end
  let margin = t_end - fb_off
  if t_end - rb_off lt margin
    let margin = t_end - rb_off
  end
  if margin lt end_min
    let end_min = margin
  end
  let i = i + 1
end

* recovery of each pixel from its dark edge in the null bar until its R is
* back above VDD/2. A pixel whose R is still low at its light in the
* preferred bar counts the whole gap, and one whose R never went low counts
* nothing.
let back_max = 0
let i = 0
while i < 17
  set idx = "$&i"
  let t_b = t_null + (16 - i)*step + bar
  let t_c = t_pref + i*step
  meas tran r_end find v(xrow.xpix{$idx}.r) at=$&t_c
  let r_back = t_b
  if r_end lt half
    let r_back = t_c
  else
    meas tran r_back when v(xrow.xpix{$idx}.r)=$&half rise=last from=$&t_b to=$&t_c
  end
  if r_back - t_b gt back_max
    let back_max = r_back - t_b
  end
  let i = i + 1
end

let dir_errors   = 16 - preferred + null
let null_lead_ns = lead_min*1e9
let dark_lead_ns = dark_lead_min*1e9
let t_window_ns  = window_min*1e9
let recovery_us  = back_max*1e6
let pulse_min_ns = pulse_min*1e9
let dark_pulse_min_ns = dark_pulse_min*1e9
let end_margin_us = end_min*1e6
echo "preferred_pixels = $&preferred"
echo "null_pixels = $&null"
echo "dir_errors = $&dir_errors"
echo "dark_preferred_pixels = $&dark_preferred"
echo "dark_null_pixels = $&dark_null"
echo "null_lead_ns = $&null_lead_ns"
echo "dark_lead_ns = $&dark_lead_ns"
echo "t_window_ns = $&t_window_ns"
echo "recovery_us = $&recovery_us"
echo "pulse_min_ns = $&pulse_min_ns"
echo "dark_pulse_min_ns = $&dark_pulse_min_ns"
echo "end_margin_us = $&end_margin_us"
.endc
.end
