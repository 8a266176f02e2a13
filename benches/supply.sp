* supply bench of the sokbias row
* ------------------------------------------------------------------------------
* supply.sp   row current dark, under a bright bar and lit
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Dark, from the dark-state operating point, then a bright bar four pixels
* wide crosses the row one pixel per microsecond, and then every pixel
* stays lit. Each window starts on a settled state: the dark window is the
* 5 us before the bar, on the operating point. The bar window runs from the
* first light-on until F' and R of the last pixel have recovered, so it
* holds both light edges of every pixel. The row is lit only after that,
* and the lit window opens once every R has fallen and crept to its lit
* level: at DSET 3 a window opened 10 us after light-on read 2% more
* than one opened after 15 us (design note 4.8). The tester pin current flows
* from VDD through the test mirror, so it is subtracted.

.param step=1u edge=10n width=4
.param t_bar={10u}
.param t_on={t_bar+(16+width)*step+3u*(dset+1)}
.param t_lit={t_on+3u+3u*(dset+1)}
.param t_end={t_lit+3u}
.csparam t_bar={t_bar} t_on={t_on} t_lit={t_lit} t_end={t_end}

.subckt sweep light index=0
Vlight light 0 pwl(0 0  {t_bar+index*step} 0  {t_bar+index*step+edge} 1
+                  {t_bar+(index+width)*step} 1  {t_bar+(index+width)*step+edge} 0
+                  {t_on} 0  {t_on+edge} 1  {t_end} 1)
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

.save i(vdd) i(vpin)

.control
* The bias lines settle through nanoamperes in tens of microseconds. Where
* the operating point does not converge, ngspice finds it with a transient,
* which must then run long enough for the bias to settle before t = 0.
optran 1 1 1 1u 300u 0
tran 5n $&t_end 0 $&tmax

* currents out of VDD and into the pin source, averaged
let idd = -i(vdd)
let ipin = i(vpin)
let t_dark = t_bar - 5u
meas tran dark_dd  avg idd  from=$&t_dark to=$&t_bar
meas tran dark_pin avg ipin from=$&t_dark to=$&t_bar
meas tran bar_dd   avg idd  from=$&t_bar  to=$&t_on
meas tran bar_pin  avg ipin from=$&t_bar  to=$&t_on
meas tran lit_dd   avg idd  from=$&t_lit  to=$&t_end
meas tran lit_pin  avg ipin from=$&t_lit  to=$&t_end

let dark  = (dark_dd - dark_pin)*1e6
let bar   = (bar_dd - bar_pin)*1e6
let lit   = (lit_dd - lit_pin)*1e6
let worst = dark
if bar > worst
  let worst = bar
end
if lit > worst
  let worst = lit
end
echo "idd_dark_ua = $&dark"
echo "idd_bar_ua = $&bar"
echo "idd_lit_ua = $&lit"
echo "idd_ua = $&worst"
.endc
.end
