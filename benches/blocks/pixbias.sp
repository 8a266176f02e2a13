* pixel bias bench of the drawn sokbias_pixbias
* ------------------------------------------------------------------------------
* pixbias.sp   load copies driven by 16 pixel bias diodes
* ------------------------------------------------------------------------------
.param dset   = 0
* master legs at 1 uA into 30 + 100/3 DSET leg fingers
.param i_ps   = {1u/(30+dset*100/3)}
.param i_pl   = {i_ps}
.param i_n    = {0.6*i_ps}
.param half   = {vdd/2}

* ------------------------------------------------------------------------------
* Supply and load nodes
* ------------------------------------------------------------------------------
* The copies hold their drains at VDD/2, where F falls to its inverter trip.
* The F' and R copies sit there too, although F' trips nearer VDD - |Vtp|.

Vdd      vdd      0        {vdd}
Vhalf    half     0        {half}

* ------------------------------------------------------------------------------
* Pixel bias diodes fed by ideal master legs
* ------------------------------------------------------------------------------

Xbias0   vdd 0 ps0   pl0   nl0   sokbias_pixbias
Xbias1   vdd 0 ps1   pl1   nl1   sokbias_pixbias
Xbias2   vdd 0 ps2   pl2   nl2   sokbias_pixbias
Xbias3   vdd 0 ps3   pl3   nl3   sokbias_pixbias
Xbias4   vdd 0 ps4   pl4   nl4   sokbias_pixbias
Xbias5   vdd 0 ps5   pl5   nl5   sokbias_pixbias
Xbias6   vdd 0 ps6   pl6   nl6   sokbias_pixbias
Xbias7   vdd 0 ps7   pl7   nl7   sokbias_pixbias
Xbias8   vdd 0 ps8   pl8   nl8   sokbias_pixbias
Xbias9   vdd 0 ps9   pl9   nl9   sokbias_pixbias
Xbias10  vdd 0 ps10  pl10  nl10  sokbias_pixbias
Xbias11  vdd 0 ps11  pl11  nl11  sokbias_pixbias
Xbias12  vdd 0 ps12  pl12  nl12  sokbias_pixbias
Xbias13  vdd 0 ps13  pl13  nl13  sokbias_pixbias
Xbias14  vdd 0 ps14  pl14  nl14  sokbias_pixbias
Xbias15  vdd 0 ps15  pl15  nl15  sokbias_pixbias

Ips0     ps0      0        {i_ps}
Ips1     ps1      0        {i_ps}
Ips2     ps2      0        {i_ps}
Ips3     ps3      0        {i_ps}
Ips4     ps4      0        {i_ps}
Ips5     ps5      0        {i_ps}
Ips6     ps6      0        {i_ps}
Ips7     ps7      0        {i_ps}
Ips8     ps8      0        {i_ps}
Ips9     ps9      0        {i_ps}
Ips10    ps10     0        {i_ps}
Ips11    ps11     0        {i_ps}
Ips12    ps12     0        {i_ps}
Ips13    ps13     0        {i_ps}
Ips14    ps14     0        {i_ps}
Ips15    ps15     0        {i_ps}
Ipl0     pl0      0        {i_pl}
Ipl1     pl1      0        {i_pl}
Ipl2     pl2      0        {i_pl}
Ipl3     pl3      0        {i_pl}
Ipl4     pl4      0        {i_pl}
Ipl5     pl5      0        {i_pl}
Ipl6     pl6      0        {i_pl}
Ipl7     pl7      0        {i_pl}
Ipl8     pl8      0        {i_pl}
Ipl9     pl9      0        {i_pl}
Ipl10    pl10     0        {i_pl}
Ipl11    pl11     0        {i_pl}
Ipl12    pl12     0        {i_pl}
Ipl13    pl13     0        {i_pl}
Ipl14    pl14     0        {i_pl}
Ipl15    pl15     0        {i_pl}
In0      vdd      nl0      {i_n}
In1      vdd      nl1      {i_n}
In2      vdd      nl2      {i_n}
In3      vdd      nl3      {i_n}
In4      vdd      nl4      {i_n}
In5      vdd      nl5      {i_n}
In6      vdd      nl6      {i_n}
In7      vdd      nl7      {i_n}
In8      vdd      nl8      {i_n}
In9      vdd      nl9      {i_n}
In10     vdd      nl10     {i_n}
In11     vdd      nl11     {i_n}
In12     vdd      nl12     {i_n}
In13     vdd      nl13     {i_n}
In14     vdd      nl14     {i_n}
In15     vdd      nl15     {i_n}

* ------------------------------------------------------------------------------
* Copies of the pixel loads
* ------------------------------------------------------------------------------
* mm_ok=0 takes the copies out of the mismatch draw, so that their spread is
* the spread of the diode voltages alone.
* Each copy is the diode's own unit. The pixel's F load is 1.2 times as wide
* and its F' load 2.7 times, which scales every copy current of a line alike
* and leaves the spread as is.

* F load
XFps0    fps0     ps0      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps1    fps1     ps1      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps2    fps2     ps2      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps3    fps3     ps3      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps4    fps4     ps4      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps5    fps5     ps5      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps6    fps6     ps6      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps7    fps7     ps7      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps8    fps8     ps8      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps9    fps9     ps9      vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps10   fps10    ps10     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps11   fps11    ps11     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps12   fps12    ps12     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps13   fps13    ps13     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps14   fps14    ps14     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
XFps15   fps15    ps15     vdd      vdd      sg13_lv_pmos  w=2u  l=20u  ng=1  m=1  mm_ok=0
Vmps0    fps0     half     0
Vmps1    fps1     half     0
Vmps2    fps2     half     0
Vmps3    fps3     half     0
Vmps4    fps4     half     0
Vmps5    fps5     half     0
Vmps6    fps6     half     0
Vmps7    fps7     half     0
Vmps8    fps8     half     0
Vmps9    fps9     half     0
Vmps10   fps10    half     0
Vmps11   fps11    half     0
Vmps12   fps12    half     0
Vmps13   fps13    half     0
Vmps14   fps14    half     0
Vmps15   fps15    half     0

* F' load
XFpl0    fpl0     pl0      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl1    fpl1     pl1      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl2    fpl2     pl2      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl3    fpl3     pl3      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl4    fpl4     pl4      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl5    fpl5     pl5      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl6    fpl6     pl6      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl7    fpl7     pl7      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl8    fpl8     pl8      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl9    fpl9     pl9      vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl10   fpl10    pl10     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl11   fpl11    pl11     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl12   fpl12    pl12     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl13   fpl13    pl13     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl14   fpl14    pl14     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
XFpl15   fpl15    pl15     vdd      vdd      sg13_lv_pmos  w=2u  l=10u  ng=1  m=1  mm_ok=0
Vmpl0    fpl0     half     0
Vmpl1    fpl1     half     0
Vmpl2    fpl2     half     0
Vmpl3    fpl3     half     0
Vmpl4    fpl4     half     0
Vmpl5    fpl5     half     0
Vmpl6    fpl6     half     0
Vmpl7    fpl7     half     0
Vmpl8    fpl8     half     0
Vmpl9    fpl9     half     0
Vmpl10   fpl10    half     0
Vmpl11   fpl11    half     0
Vmpl12   fpl12    half     0
Vmpl13   fpl13    half     0
Vmpl14   fpl14    half     0
Vmpl15   fpl15    half     0

* R load
XFnl0    fnl0     nl0      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl1    fnl1     nl1      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl2    fnl2     nl2      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl3    fnl3     nl3      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl4    fnl4     nl4      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl5    fnl5     nl5      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl6    fnl6     nl6      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl7    fnl7     nl7      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl8    fnl8     nl8      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl9    fnl9     nl9      0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl10   fnl10    nl10     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl11   fnl11    nl11     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl12   fnl12    nl12     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl13   fnl13    nl13     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl14   fnl14    nl14     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
XFnl15   fnl15    nl15     0        0        sg13_lv_nmos  w=1u  l=80u  ng=1  m=1  mm_ok=0
Vmnl0    half     fnl0     0
Vmnl1    half     fnl1     0
Vmnl2    half     fnl2     0
Vmnl3    half     fnl3     0
Vmnl4    half     fnl4     0
Vmnl5    half     fnl5     0
Vmnl6    half     fnl6     0
Vmnl7    half     fnl7     0
Vmnl8    half     fnl8     0
Vmnl9    half     fnl9     0
Vmnl10   half     fnl10    0
Vmnl11   half     fnl11    0
Vmnl12   half     fnl12    0
Vmnl13   half     fnl13    0
Vmnl14   half     fnl14    0
Vmnl15   half     fnl15    0

.option reltol=1e-4

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Copy means and spreads
* ------------------------------------------------------------------------------

foreach load ps pl nl
  let sum = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let i_$load$k = i(vm$load$k)
    let sum = sum + i_$load$k
  end
  let mean = sum/16
  let var = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let var = var + (i_$load$k - mean)^2
  end
  let mean_na = mean*1e9
  let sigma_pct = 100*sqrt(var/15)/mean
  echo "$load{}_mean_na = $&mean_na"
  echo "$load{}_sigma_pct = $&sigma_pct"
end

let v_ps = v(ps0)
let v_pl = v(pl0)
let v_nl = v(nl0)
echo "diode voltages of pixel 0: ps $&v_ps V, pl $&v_pl V, nl $&v_nl V"
.endc

.end
