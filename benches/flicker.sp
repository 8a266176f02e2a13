* flicker bench of the sokbias row
* ------------------------------------------------------------------------------
* flicker.sp   100 kHz light flicker on every pixel
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Every pixel starts lit at half the lit level, settles, then flickers
* between 0.5 and 1.5 times the lit level in phase. Pulses count from the
* first flicker edge to the end.

.param edge=10n period=10u
.param t_flicker={10u+3u*dset}
.param t_end={t_flicker+6*period}
.csparam t_flicker={t_flicker} t_end={t_end} supply={vdd}

.subckt flicker light
Vlight light 0 pulse(0.5 1.5 {t_flicker} {edge} {edge} {period/2-edge} {period})
.ends

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
Xlight0   light0   flicker
Xlight1   light1   flicker
Xlight2   light2   flicker
Xlight3   light3   flicker
Xlight4   light4   flicker
Xlight5   light5   flicker
Xlight6   light6   flicker
Xlight7   light7   flicker
Xlight8   light8   flicker
Xlight9   light9   flicker
Xlight10  light10  flicker
Xlight11  light11  flicker
Xlight12  light12  flicker
Xlight13  light13  flicker
Xlight14  light14  flicker
Xlight15  light15  flicker
Xlight16  light16  flicker

.save v(vdd) v(dir0) v(dir1) v(dir2) v(dir3) v(dir4) v(dir5) v(dir6) v(dir7) v(dir8) v(dir9) v(dir10) v(dir11) v(dir12) v(dir13) v(dir14) v(dir15)

.control
* The bias lines settle through nanoamperes in tens of microseconds. Where
* the operating point does not converge, ngspice finds it with a transient,
* which must then run long enough for the bias to settle before t = 0.
optran 1 1 1 1u 300u 0
tran 5n $&t_end 0 $&tmax

let half  = supply/2
let count = 0
let i = 0
while i < 16
  let dmax = 0
  meas tran dmax max v(dir$&i) from=$&t_flicker to=$&t_end
  if dmax > half
    let count = count + 1
  end
  let i = i + 1
end
echo "null_pixels = $&count"
.endc
.end
