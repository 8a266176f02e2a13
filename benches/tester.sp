* tester bench of the sokbias row
* ------------------------------------------------------------------------------
* tester.sp   production self-test of the row through sokbias_seq
* ------------------------------------------------------------------------------
.include benches/row_pins.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* TCLK rises every period from t = period. RST_N is released after three
* rising edges and TEST_EN half a period later, so edge 1 of the sequence
* is at t_one and edge n at t_one + (n - 1) * period. The run ends at edge
* 150, one cycle after INJ_EN falls, because nothing later is read.

.param period=1u tedge=2n
.param t_reset={3.25*period} t_one={4*period} t_end={t_one+149*period}
.csparam period={period} t_one={t_one} t_end={t_end}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Tester pins
* ------------------------------------------------------------------------------

Vtclk     tclk_s     0  pulse({vlow} {vdd} {period} {tedge} {tedge} {period/2-tedge} {period})
Vrst_n    rst_n_s    0  pwl(0 {vlow} {t_reset} {vlow} {t_reset+tedge} {vdd})
Vtest_en  test_en_s  0  pwl(0 {vlow} {t_one-period/4} {vlow} {t_one-period/4+tedge} {vdd})
Rtclk     tclk_s     tclk     1k
Rrst_n    rst_n_s    rst_n    1k
Rtest_en  test_en_s  test_en  1k
.include benches/row_pads.spice
* TCLK has no pad capacitance. 0.5 pF behind the 1 kOhm (0.5 ns) cost
* about 22 more accepted steps of the whole row on each of its 300 edges,
* held short by the truncation-error test on the pad's charge while the
* row was quiet: 18% of the run at tt, DSET 0 (design note 4.8). It moves
* the edge at the input bridge by under 0.5 ns against its 2 ns.
Cpad_rst_n    rst_n    0  {cpad}
Cpad_test_en  test_en  0  {cpad}
Cpad_tdo      tdo      0  {cpad}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The input bridges switch at one threshold. With a band between in_low and
* in_high a slow edge passes through X, which Icarus counts as a second
* rising edge.

.model tester_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model tester_out dac_bridge(out_low={vlow} out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model seq        d_cosim simulation="ivlng" sim_args=["sokbias_seq"]

Apins  [tclk rst_n test_en] [tclk_d rst_n_d test_en_d] tester_in
Adir   [dir15 dir14 dir13 dir12 dir11 dir10 dir9 dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0]
+      [dir_d15 dir_d14 dir_d13 dir_d12 dir_d11 dir_d10 dir_d9 dir_d8 dir_d7 dir_d6 dir_d5 dir_d4
+       dir_d3 dir_d2 dir_d1 dir_d0] tester_in

Aseq   [tclk_d rst_n_d test_en_d dir_d15 dir_d14 dir_d13 dir_d12 dir_d11 dir_d10 dir_d9 dir_d8
+       dir_d7 dir_d6 dir_d5 dir_d4 dir_d3 dir_d2 dir_d1 dir_d0]
+      [inj_en_d inj_d16 inj_d15 inj_d14 inj_d13 inj_d12 inj_d11 inj_d10 inj_d9 inj_d8 inj_d7
+       inj_d6 inj_d5 inj_d4 inj_d3 inj_d2 inj_d1 inj_d0 tdo_d] seq

Aout   [inj_en_d inj_d16 inj_d15 inj_d14 inj_d13 inj_d12 inj_d11 inj_d10 inj_d9 inj_d8 inj_d7
+       inj_d6 inj_d5 inj_d4 inj_d3 inj_d2 inj_d1 inj_d0 tdo_d]
+      [inj_en_a inj_a16 inj_a15 inj_a14 inj_a13 inj_a12 inj_a11 inj_a10 inj_a9 inj_a8 inj_a7
+       inj_a6 inj_a5 inj_a4 inj_a3 inj_a2 inj_a1 inj_a0 tdo_a] tester_out

* output buffers on the row supply
Xbuf_inj_en  inj_en  inj_en_a  vdd 0  sg13g2_buf_1
Xbuf_inj0    inj0    inj_a0    vdd 0  sg13g2_buf_1
Xbuf_inj1    inj1    inj_a1    vdd 0  sg13g2_buf_1
Xbuf_inj2    inj2    inj_a2    vdd 0  sg13g2_buf_1
Xbuf_inj3    inj3    inj_a3    vdd 0  sg13g2_buf_1
Xbuf_inj4    inj4    inj_a4    vdd 0  sg13g2_buf_1
Xbuf_inj5    inj5    inj_a5    vdd 0  sg13g2_buf_1
Xbuf_inj6    inj6    inj_a6    vdd 0  sg13g2_buf_1
Xbuf_inj7    inj7    inj_a7    vdd 0  sg13g2_buf_1
Xbuf_inj8    inj8    inj_a8    vdd 0  sg13g2_buf_1
Xbuf_inj9    inj9    inj_a9    vdd 0  sg13g2_buf_1
Xbuf_inj10   inj10   inj_a10   vdd 0  sg13g2_buf_1
Xbuf_inj11   inj11   inj_a11   vdd 0  sg13g2_buf_1
Xbuf_inj12   inj12   inj_a12   vdd 0  sg13g2_buf_1
Xbuf_inj13   inj13   inj_a13   vdd 0  sg13g2_buf_1
Xbuf_inj14   inj14   inj_a14   vdd 0  sg13g2_buf_1
Xbuf_inj15   inj15   inj_a15   vdd 0  sg13g2_buf_1
Xbuf_inj16   inj16   inj_a16   vdd 0  sg13g2_buf_1
Xbuf_tdo     tdo     tdo_a     vdd 0  sg13g2_buf_1

.include benches/row_loads.spice

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------

* every pixel dark, the injectors stand in for light
Vlight0   light0   0  0
Vlight1   light1   0  0
Vlight2   light2   0  0
Vlight3   light3   0  0
Vlight4   light4   0  0
Vlight5   light5   0  0
Vlight6   light6   0  0
Vlight7   light7   0  0
Vlight8   light8   0  0
Vlight9   light9   0  0
Vlight10  light10  0  0
Vlight11  light11  0  0
Vlight12  light12  0  0
Vlight13  light13  0  0
Vlight14  light14  0  0
Vlight15  light15  0  0
Vlight16  light16  0  0

.control
* sequencer, compiled into the run folder
shell iverilog -g2012 -o sokbias_seq $ROOT/rtl/sokbias_seq.sv || echo "Error: iverilog could not compile rtl/sokbias_seq.sv"

* XSPICE lowers trtol to 1 for the whole circuit once A devices are present.
* xtrtol keeps the row on the step control of the other row benches.
if $?trtol
  set xtrtol = $trtol
else
  set xtrtol = 7
end

save v(tclk) v(rst_n) v(test_en) v(inj_en) v(tdo) v(xrow.vbpi)
let k = 0
while k < 17
  save v(inj$&k) v(pd$&k) v(xrow.ps$&k) v(xrow.pl$&k) v(xrow.nl$&k)
  if k lt 16
    save v(dir$&k)
  end
  let k = k + 1
end

optran 1 1 1 1u 300u 0
tran 5n $&t_end 0 $&tmax
write run.raw

* ------------------------------------------------------------------------------
* Reading
* ------------------------------------------------------------------------------
* Every level is sampled half a period after a rising edge, where the
* tester strobes TDO. A level between 20% and 80% of the supply reads as
* neither bit. A run that stopped early leaves the sample where it was set,
* at half the supply.

let half     = supply/2
let high     = 0.8*supply
let low      = 0.2*supply
let t_last   = time[length(time) - 1]
let complete = t_last ge t_end - period/10

* injector enable, high from edge 1 until edge 149
let before = half
let on_min = 0
let after  = half
let t_at   = t_one - period/2
let t_to   = t_one + 147.5*period
meas tran before find v(inj_en) at=$&t_at
let t_at   = t_one + period/2
meas tran on_min min v(inj_en) from=$&t_at to=$&t_to
let t_at   = t_one + 148.5*period
meas tran after find v(inj_en) at=$&t_at
let seq_done = complete and before lt low and on_min gt high and after lt low

* injector pattern, one cycle before and after each change of INJN
compose change_at values 33 34 74 75 123 124 148 149
compose per_pixel values 1 1 0 0 (-1) (-1) 0 0
compose lit       values 0 1 1 0 0 1 1 0
let inj_errors = 0
let k = 0
while k < 17
  let j = 0
  while j < 8
    let t_at  = t_one + (change_at[j] + per_pixel[j]*k - 0.5)*period
    let level = half
    meas tran level find v(inj$&k) at=$&t_at
    let inj_errors = inj_errors + lit[j]*(level le high) + (1 - lit[j])*(level ge low)
    let j = j + 1
  end
  let k = k + 1
end

* the 32 bits, preferred sweep at cycles 59 to 74, null sweep at 133 to 148
let bits       = vector(32)
let bit_errors = 0
let k = 0
while k < 32
  let t_at  = t_one + (58.5 + k + 58*(k ge 16))*period
  let level = half
  meas tran level find v(tdo) at=$&t_at
  let bits[k] = 0.5
  if level gt high
    let bits[k] = 1
  end
  if level lt low
    let bits[k] = 0
  end
  let bit_errors = bit_errors + (bits[k] ne (k lt 16))
  let k = k + 1
end
* a sequence that does not finish, or a wrong injector level, fails every bit
if not seq_done
  let bit_errors = 32
end
if inj_errors gt 0
  let bit_errors = 32
end

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* VBPI settles once INJ_EN rises at edge 1 and must be within 0.4 mV of its
* value at cycle 33 (about 1% of the injector current) before the first
* injector lights at edge 34.

let band = 0.4m
let vbpi_fin = 0
let t_at     = t_one + 32.5*period
meas tran vbpi_fin find v(xrow.vbpi) at=$&t_at
let outside  = (time gt t_one) * (time lt t_at) * (abs(v(xrow.vbpi) - vbpi_fin) gt band)
let vbpi_settle_us = (vecmax(time*outside) - t_one)*1e6
if vbpi_settle_us lt 0
  let vbpi_settle_us = 0
end
let sweeping = (time gt t_one + 33*period) * (time lt t_one + 148*period)
let vbpi_swing_mv = vecmax(sweeping*abs(v(xrow.vbpi) - vbpi_fin))*1e3

* largest move of any leg line from the operating point
let legs_mv = 0
let k = 0
while k < 17
  foreach line ps pl nl
    let wave = v(xrow.$line$&k)
    let move = vecmax(abs(wave - wave[0]))*1e3
    if move gt legs_mv
      let legs_mv = move
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

let k = 0
while k < 16
  let pref_ns = 0
  let null_ns = 0
  let t_at = t_one + 33*period
  let t_to = t_one + 57*period
  meas tran pref_ns integ v(dir$&k) from=$&t_at to=$&t_to
  let t_at = t_one + 107*period
  let t_to = t_one + 131*period
  meas tran null_ns integ v(dir$&k) from=$&t_at to=$&t_to
  let pref_ns = pref_ns/supply*1e9
  let null_ns = null_ns/supply*1e9
  echo "pixel $&k  DIR high for $&pref_ns ns in the preferred sweep and $&null_ns ns in the null sweep"
  let k = k + 1
end
echo "run ends at $&t_last s, VBPI moves by up to $&vbpi_swing_mv mV while the injectors switch"
echo "leg lines move by up to $&legs_mv mV from the operating point"

echo -n "tdo bits "
let k = 0
while k < 32
  if bits[k] eq 1
    echo -n 1
  end
  if bits[k] eq 0
    echo -n 0
  end
  if bits[k] eq 0.5
    echo -n x
  end
  if k eq 15
    echo -n " "
  end
  let k = k + 1
end
echo

echo "seq_done = $&seq_done"
echo "inj_errors = $&inj_errors"
echo "vbpi_settle_us = $&vbpi_settle_us"
echo "bit_errors = $&bit_errors"
.endc
.end
