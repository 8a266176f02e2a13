* leg bench of the drawn sokbias master mirror
* ------------------------------------------------------------------------------
* master_legs.sp   pixel leg currents of the master at one DSET
* ------------------------------------------------------------------------------
.param dset=0

* ------------------------------------------------------------------------------
* Supply, input and pins
* ------------------------------------------------------------------------------
* The reference is another block, so a bench source feeds IIN. Every pin holds
* its level from t = 0, a low pin at 1 mV behind 1 kOhm.

Vdd      vdd      0        {vdd}
Iin      vdd      iin      1u

Vdset1   dset1_s  0        {max(1m, vdd*floor(dset/2))}
Vdset0   dset0_s  0        {max(1m, vdd*(dset-2*floor(dset/2)))}
Vinj_en  inj_en_s 0        1m
Rdset1   dset1_s  dset1    1k
Rdset0   dset0_s  dset0    1k
Rinj_en  inj_en_s inj_en   1k

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------

Xmaster  vdd 0 iin dset1 dset0 inj_en
+        ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 ps9 ps10 ps11 ps12 ps13 ps14 ps15 ps16
+        pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pl12 pl13 pl14 pl15 pl16
+        nl0 nl1 nl2 nl3 nl4 nl5 nl6 nl7 nl8 nl9 nl10 nl11 nl12 nl13 nl14 nl15 nl16
+        vbpi sokbias_master

* ------------------------------------------------------------------------------
* Pixel bias diodes on leg 16
* ------------------------------------------------------------------------------
* Copies of the sokbias_pixbias devices carry the leg 16 currents and set the
* voltages at which the 16 measured legs are held.

XDPS     vps      vps      vdd      vdd      sg13_lv_pmos  w=2u    l=20u  ng=1  m=1
XDPL     vpl      vpl      vdd      vdd      sg13_lv_pmos  w=2u    l=10u  ng=1  m=1
XDNL     vnl      vnl      0        0        sg13_lv_nmos  w=1u    l=80u  ng=1  m=1
Vaps16   vps      ps16     0
Vapl16   vpl      pl16     0
Vanl16   nl16     vnl      0

* ------------------------------------------------------------------------------
* Legs 0 to 15 held at the diode voltages
* ------------------------------------------------------------------------------

Eps0     hps0     0  vps 0  1
Eps1     hps1     0  vps 0  1
Eps2     hps2     0  vps 0  1
Eps3     hps3     0  vps 0  1
Eps4     hps4     0  vps 0  1
Eps5     hps5     0  vps 0  1
Eps6     hps6     0  vps 0  1
Eps7     hps7     0  vps 0  1
Eps8     hps8     0  vps 0  1
Eps9     hps9     0  vps 0  1
Eps10    hps10    0  vps 0  1
Eps11    hps11    0  vps 0  1
Eps12    hps12    0  vps 0  1
Eps13    hps13    0  vps 0  1
Eps14    hps14    0  vps 0  1
Eps15    hps15    0  vps 0  1
Vaps0    hps0     ps0      0
Vaps1    hps1     ps1      0
Vaps2    hps2     ps2      0
Vaps3    hps3     ps3      0
Vaps4    hps4     ps4      0
Vaps5    hps5     ps5      0
Vaps6    hps6     ps6      0
Vaps7    hps7     ps7      0
Vaps8    hps8     ps8      0
Vaps9    hps9     ps9      0
Vaps10   hps10    ps10     0
Vaps11   hps11    ps11     0
Vaps12   hps12    ps12     0
Vaps13   hps13    ps13     0
Vaps14   hps14    ps14     0
Vaps15   hps15    ps15     0

Epl0     hpl0     0  vpl 0  1
Epl1     hpl1     0  vpl 0  1
Epl2     hpl2     0  vpl 0  1
Epl3     hpl3     0  vpl 0  1
Epl4     hpl4     0  vpl 0  1
Epl5     hpl5     0  vpl 0  1
Epl6     hpl6     0  vpl 0  1
Epl7     hpl7     0  vpl 0  1
Epl8     hpl8     0  vpl 0  1
Epl9     hpl9     0  vpl 0  1
Epl10    hpl10    0  vpl 0  1
Epl11    hpl11    0  vpl 0  1
Epl12    hpl12    0  vpl 0  1
Epl13    hpl13    0  vpl 0  1
Epl14    hpl14    0  vpl 0  1
Epl15    hpl15    0  vpl 0  1
Vapl0    hpl0     pl0      0
Vapl1    hpl1     pl1      0
Vapl2    hpl2     pl2      0
Vapl3    hpl3     pl3      0
Vapl4    hpl4     pl4      0
Vapl5    hpl5     pl5      0
Vapl6    hpl6     pl6      0
Vapl7    hpl7     pl7      0
Vapl8    hpl8     pl8      0
Vapl9    hpl9     pl9      0
Vapl10   hpl10    pl10     0
Vapl11   hpl11    pl11     0
Vapl12   hpl12    pl12     0
Vapl13   hpl13    pl13     0
Vapl14   hpl14    pl14     0
Vapl15   hpl15    pl15     0

Enl0     hnl0     0  vnl 0  1
Enl1     hnl1     0  vnl 0  1
Enl2     hnl2     0  vnl 0  1
Enl3     hnl3     0  vnl 0  1
Enl4     hnl4     0  vnl 0  1
Enl5     hnl5     0  vnl 0  1
Enl6     hnl6     0  vnl 0  1
Enl7     hnl7     0  vnl 0  1
Enl8     hnl8     0  vnl 0  1
Enl9     hnl9     0  vnl 0  1
Enl10    hnl10    0  vnl 0  1
Enl11    hnl11    0  vnl 0  1
Enl12    hnl12    0  vnl 0  1
Enl13    hnl13    0  vnl 0  1
Enl14    hnl14    0  vnl 0  1
Enl15    hnl15    0  vnl 0  1
Vanl0    nl0      hnl0     0
Vanl1    nl1      hnl1     0
Vanl2    nl2      hnl2     0
Vanl3    nl3      hnl3     0
Vanl4    nl4      hnl4     0
Vanl5    nl5      hnl5     0
Vanl6    nl6      hnl6     0
Vanl7    nl7      hnl7     0
Vanl8    nl8      hnl8     0
Vanl9    nl9      hnl9     0
Vanl10   nl10     hnl10    0
Vanl11   nl11     hnl11    0
Vanl12   nl12     hnl12    0
Vanl13   nl13     hnl13    0
Vanl14   nl14     hnl14    0
Vanl15   nl15     hnl15    0

.option method=gear reltol=1e-4

.control
set num_threads=1
save vps vpl vnl vaps0#branch vaps1#branch vaps2#branch vaps3#branch
+ vaps4#branch vaps5#branch vaps6#branch vaps7#branch vaps8#branch
+ vaps9#branch vaps10#branch vaps11#branch vaps12#branch vaps13#branch
+ vaps14#branch vaps15#branch vapl0#branch vapl1#branch vapl2#branch
+ vapl3#branch vapl4#branch vapl5#branch vapl6#branch vapl7#branch
+ vapl8#branch vapl9#branch vapl10#branch vapl11#branch vapl12#branch
+ vapl13#branch vapl14#branch vapl15#branch vanl0#branch vanl1#branch
+ vanl2#branch vanl3#branch vanl4#branch vanl5#branch vanl6#branch
+ vanl7#branch vanl8#branch vanl9#branch vanl10#branch vanl11#branch
+ vanl12#branch vanl13#branch vanl14#branch vanl15#branch

* The pins hold from t = 0, so the operating point is the settled bias. A
* run whose legs move by more than 0.1 % from 1 us to 20 us is voided.
tran 100n 20u

* ------------------------------------------------------------------------------
* Leg means and the PS spread
* ------------------------------------------------------------------------------

foreach leg ps pl nl
  let sum = 0
  let sum_start = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran i_$leg$k find i(va$leg$k) at=20u
    meas tran i0_$leg$k find i(va$leg$k) at=1u
    let sum = sum + i_$leg$k
    let sum_start = sum_start + i0_$leg$k
  end
  let mean_$leg = sum/16
  let drift = 100*abs(sum - sum_start)/sum
  if drift gt 0.1
    echo "master_legs: $leg legs still move by $&drift % between 1 us and 20 us"
    quit 1
  end
  let mean_na = mean_$leg*1e9
  echo "$leg{}_mean_na = $&mean_na"
end

let var = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let var = var + (i_ps$k - mean_ps)^2
end
let ps_sigma_pct = 100*sqrt(var/15)/mean_ps
echo "ps_sigma_pct = $&ps_sigma_pct"

meas tran v_ps find v(vps) at=20u
meas tran v_pl find v(vpl) at=20u
meas tran v_nl find v(vnl) at=20u
echo "diode voltages: ps $&v_ps V, pl $&v_pl V, nl $&v_nl V"
.endc

.end
