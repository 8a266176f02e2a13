* bias settling bench of the sokbias row
* ------------------------------------------------------------------------------
* settle.sp   bias settling after power-up and after a DSET change
* ------------------------------------------------------------------------------
.include benches/row_bench.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The supply ramps from 0 V in 1 us with every pixel dark, DSET moves from 0
* to 3 at t_dset and back at t_back. A diode voltage within 0.4 mV of its
* final value carries its current within about 1%, since gm/Id of the
* diodes is near 28 /V. Each settling time is the last moment at which one
* of the 51 diode voltages is outside that band.

.param ramp=1u dset_to=3 t_dset=80u t_back=160u t_end=240u band=0.4m
.csparam ramp={ramp} t_dset={t_dset} t_back={t_back} t_end={t_end} band={band}
.csparam supply={vdd}

.subckt unlit light
Vlight light 0 0
.ends
Xlight0   light0   unlit
Xlight1   light1   unlit
Xlight2   light2   unlit
Xlight3   light3   unlit
Xlight4   light4   unlit
Xlight5   light5   unlit
Xlight6   light6   unlit
Xlight7   light7   unlit
Xlight8   light8   unlit
Xlight9   light9   unlit
Xlight10  light10  unlit
Xlight11  light11  unlit
Xlight12  light12  unlit
Xlight13  light13  unlit
Xlight14  light14  unlit
Xlight15  light15  unlit
Xlight16  light16  unlit

.control
save v(vdd)
let k = 0
while k < 17
  save v(xrow.ps$&k) v(xrow.pl$&k) v(xrow.nl$&k)
  let k = k + 1
end
tran 10n $&t_end 0 100n

* ------------------------------------------------------------------------------
* Settling times
* ------------------------------------------------------------------------------
* t0 is the supply passing 1.08 V on its ramp. Each window ends 1 us before
* the next step, where the final value is read.

let t0 = ramp*1.08/supply
let t_a = t_dset - 1u
let t_b = t_back - 1u
let t_c = t_end - 1u
let last_power = t0
let last_up = t_dset
let last_down = t_back
foreach line ps pl nl
  let k = 0
  while k < 17
    let wave = v(xrow.$line$&k)
    meas tran fin_a find v(xrow.$line$&k) at=$&t_a
    meas tran fin_b find v(xrow.$line$&k) at=$&t_b
    meas tran fin_c find v(xrow.$line$&k) at=$&t_c
    let out_a = (time gt t0) * (time lt t_a) * (abs(wave - fin_a) gt band)
    let out_b = (time gt t_dset) * (time lt t_b) * (abs(wave - fin_b) gt band)
    let out_c = (time gt t_back) * (time lt t_c) * (abs(wave - fin_c) gt band)
    if vecmax(time * out_a) gt last_power
      let last_power = vecmax(time * out_a)
    end
    if vecmax(time * out_b) gt last_up
      let last_up = vecmax(time * out_b)
    end
    if vecmax(time * out_c) gt last_down
      let last_down = vecmax(time * out_c)
    end
    let k = k + 1
  end
end
let settle_power_us = (last_power - t0)*1e6
let settle_up_us = (last_up - t_dset)*1e6
let settle_down_us = (last_down - t_back)*1e6
echo "settle_power_us = $&settle_power_us"
echo "settle_dset_up_us = $&settle_up_us"
echo "settle_dset_down_us = $&settle_down_us"
.endc
.end
