* shortest bench of the sokbias master mirror and injector
* ------------------------------------------------------------------------------
* master.sp   master legs and injector current at one DSET
* ------------------------------------------------------------------------------
.param dset=0 inj_en=1
.option method=gear reltol=1e-4

* supplies
Vdd      vdd      0        {vdd}
Vddm     vdd      vddm     0

* reference, trim code 1000
Vtrim3   trim3_s  0        {vdd}
Vtrim0   trim0_s  0        1m
Rtrim3   trim3_s  trim3    1k
Rtrim2   trim0_s  trim2    1k
Rtrim1   trim0_s  trim1    1k
Rtrim0   trim0_s  trim0    1k
Xref     vdd 0 trim3 trim2 trim1 trim0 iin_s vbp vbpc  sokbias_ref
Viin     iin_s    iin      0

* control pins
Rdset1   dset1    dset1_s  1k
Vdset1   dset1_s  0        {1m+(vdd-1m)*floor(dset/2)}
Rdset0   dset0    dset0_s  1k
Vdset0   dset0_s  0        {1m+(vdd-1m)*(dset-2*floor(dset/2))}
Rinj_en  inj_en   inj_en_s 1k
Vinj_en  inj_en_s 0        pwl(0 1m 30u 1m 30.001u {1m+(vdd-1m)*inj_en})
Rinj     inj      inj_s    1k
Vinj     inj_s    0        pwl(0 1m 45u 1m 45.001u {vdd})
Vdset    dset_p   0        {dset}

* master
Xmaster  vddm 0 iin dset1 dset0 inj_en
+        ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 ps9 ps10 ps11 ps12 ps13 ps14 ps15 ps16
+        pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pl12 pl13 pl14 pl15 pl16
+        nl0 nl1 nl2 nl3 nl4 nl5 nl6 nl7 nl8 nl9 nl10 nl11 nl12 nl13 nl14 nl15 nl16
+        vbpi sokbias_master

* pixel bias diodes behind ammeters
* The ammeters on PS16, PL16 and NL16 ramp after 61 us to push the leg drain
* towards the rail, so the 1% drop point gives the headroom margin.
Xpb0      vdd 0 dps0 dpl0 dnl0  sokbias_pixbias
VAPS0    dps0    ps0     0
VAPL0    dpl0    pl0     0
VANL0    nl0     dnl0    0
Xpb1      vdd 0 dps1 dpl1 dnl1  sokbias_pixbias
VAPS1    dps1    ps1     0
VAPL1    dpl1    pl1     0
VANL1    nl1     dnl1    0
Xpb2      vdd 0 dps2 dpl2 dnl2  sokbias_pixbias
VAPS2    dps2    ps2     0
VAPL2    dpl2    pl2     0
VANL2    nl2     dnl2    0
Xpb3      vdd 0 dps3 dpl3 dnl3  sokbias_pixbias
VAPS3    dps3    ps3     0
VAPL3    dpl3    pl3     0
VANL3    nl3     dnl3    0
Xpb4      vdd 0 dps4 dpl4 dnl4  sokbias_pixbias
VAPS4    dps4    ps4     0
VAPL4    dpl4    pl4     0
VANL4    nl4     dnl4    0
Xpb5      vdd 0 dps5 dpl5 dnl5  sokbias_pixbias
VAPS5    dps5    ps5     0
VAPL5    dpl5    pl5     0
VANL5    nl5     dnl5    0
Xpb6      vdd 0 dps6 dpl6 dnl6  sokbias_pixbias
VAPS6    dps6    ps6     0
VAPL6    dpl6    pl6     0
VANL6    nl6     dnl6    0
Xpb7      vdd 0 dps7 dpl7 dnl7  sokbias_pixbias
VAPS7    dps7    ps7     0
VAPL7    dpl7    pl7     0
VANL7    nl7     dnl7    0
Xpb8      vdd 0 dps8 dpl8 dnl8  sokbias_pixbias
VAPS8    dps8    ps8     0
VAPL8    dpl8    pl8     0
VANL8    nl8     dnl8    0
Xpb9      vdd 0 dps9 dpl9 dnl9  sokbias_pixbias
VAPS9    dps9    ps9     0
VAPL9    dpl9    pl9     0
VANL9    nl9     dnl9    0
Xpb10     vdd 0 dps10 dpl10 dnl10  sokbias_pixbias
VAPS10   dps10    ps10     0
VAPL10   dpl10    pl10     0
VANL10   nl10     dnl10    0
Xpb11     vdd 0 dps11 dpl11 dnl11  sokbias_pixbias
VAPS11   dps11    ps11     0
VAPL11   dpl11    pl11     0
VANL11   nl11     dnl11    0
Xpb12     vdd 0 dps12 dpl12 dnl12  sokbias_pixbias
VAPS12   dps12    ps12     0
VAPL12   dpl12    pl12     0
VANL12   nl12     dnl12    0
Xpb13     vdd 0 dps13 dpl13 dnl13  sokbias_pixbias
VAPS13   dps13    ps13     0
VAPL13   dpl13    pl13     0
VANL13   nl13     dnl13    0
Xpb14     vdd 0 dps14 dpl14 dnl14  sokbias_pixbias
VAPS14   dps14    ps14     0
VAPL14   dpl14    pl14     0
VANL14   nl14     dnl14    0
Xpb15     vdd 0 dps15 dpl15 dnl15  sokbias_pixbias
VAPS15   dps15    ps15     0
VAPL15   dpl15    pl15     0
VANL15   nl15     dnl15    0
Xpb16     vdd 0 dps16 dpl16 dnl16  sokbias_pixbias
VAPS16   dps16    ps16     pwl(0 0 61u 0 311u 1.0)
VAPL16   dpl16    pl16     pwl(0 0 61u 0 311u 1.0)
VANL16   nl16     dnl16    pwl(0 0 61u 0 311u 1.25)

* injector under test, photodiode node held by an nMOS diode
Xinject  vdd 0 vbpi inj pd_inj sokbias_inject
Vainj    pd_inj   pd       0
XDPD     pd       pd       0        0        sg13_lv_nmos w=0.3u l=20u
Cpd      pd       0        50f
Idark    0        pd       0.5n

* the other 16 injectors load VBPI and stay off
Rinj_idle inj_idle inj_idle_s 100
Vinj_idle inj_idle_s 0      0
Xidle1   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle2   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle3   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle4   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle5   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle6   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle7   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle8   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle9   vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle10  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle11  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle12  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle13  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle14  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle15  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Xidle16  vdd 0 vbpi inj_idle pd_idle sokbias_inject
Vpd_idle pd_idle  0        0.35

.control
set num_threads=1
save all
tran 20n 312u

* supply of the master with INJ_EN low
meas tran idd_master find i(vddm) at=29u
let inl_sum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran inl_t$k find i(vanl$k) at=29u
  let inl_sum = inl_sum + inl_t$k
end
let idd_master_ua = idd_master*1e6
let iint_ua = (idd_master - inl_sum)*1e6
echo "idd_master_ua = $&idd_master_ua"
echo "iint_ua = $&iint_ua"

* legs and their spread
foreach leg ps pl nl
  let sum = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran i_$leg$k find i(va$leg$k) at=60u
    let sum = sum + i_$leg$k
  end
  let mean = sum/17
  let var = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let var = var + (i_$leg$k - mean)^2
  end
  let sigma_pct = 100*sqrt(var/16)/mean
  let first_na = i_$leg{0}*1e9
  let last_na = i_$leg{16}*1e9
  echo "i$leg{0}_na = $&first_na"
  echo "i$leg{16}_na = $&last_na"
  echo "$leg{}_sigma_pct = $&sigma_pct"
end
meas tran dset_v find v(dset_p) at=60u
meas tran iin_i find i(viin) at=60u
let iin_na = iin_i*1e9
echo "iin_na = $&iin_na"
* input units of 30 and 100/3 leg fingers
let ps_ratio_err_pct = 100*abs(i_ps0*(30 + dset_v*100/3)/iin_i - 1)
echo "ps_ratio_err_pct = $&ps_ratio_err_pct"

* injector current and the charge kick as INJ rises
* The kick is the PD step over the first 5 ns less what 5 ns of steady
* injector current would give, as charge on the 50 fF node.
meas tran iinj find i(vainj) at=60u
meas tran vpd_before find v(pd) at=44.99u
meas tran vpd_after find v(pd) at=45.005u
let iinj_na = iinj*1e9
let kick_fc = (50f*(vpd_after - vpd_before) - iinj*5n)*1e15
echo "iinj_na = $&iinj_na"
echo "kick_fc = $&kick_fc"

* bias nodes
meas tran v_iin find v(iin) at=60u
meas tran v_vgn find v(xmaster.vgn) at=60u
meas tran v_vgp find v(xmaster.vgp) at=60u
meas tran v_vcp find v(xmaster.vcp) at=60u
meas tran v_vbpi find v(vbpi) at=60u
meas tran v_pd find v(pd) at=60u
echo "v_iin = $&v_iin"
echo "v_vgn = $&v_vgn"
echo "v_vgp = $&v_vgp"
echo "v_vcp = $&v_vcp"
echo "v_vbpi = $&v_vbpi"
echo "v_pd = $&v_pd"

* headroom of pixel 16 legs, drain travel to a 1% drop
foreach leg ps pl nl
  meas tran i0_$leg find i(va$leg{16}) at=60.9u
  meas tran v0_$leg find v($leg{16}) at=60.9u
  let thr = 0.99*i0_$leg
  meas tran t1_$leg when i(va$leg{16})=$&thr fall=1 td=61u
  meas tran v1_$leg find v($leg{16}) at=t1_$leg
  let margin_mv = 1000*abs(v0_$leg - v1_$leg)
  let drain_v = v0_$leg
  echo "$leg{}_drain_v = $&drain_v"
  echo "$leg{}_headroom_mv = $&margin_mv"
end
.endc

.end
