* pixel bench of sokbias, three pixels in a chain
* ------------------------------------------------------------------------------
* pixel.sp   delays, direction pulses and supply of the pixel
* ------------------------------------------------------------------------------
.param dset    = 0
* master legs at 1 uA into 30 + 100/3 DSET leg fingers
.param i_ps    = {1u/(30+dset*100/3)}
.param i_pl    = {i_ps}
.param i_n     = {0.6*i_ps}
.param t_dark  = 12u

* F' recovers slowly at the long settings, so the left sweep waits 18 us
* per step of the delay setting
.param t_left  = {t_dark + 18u*(dset+1)}
.param t_stop  = {t_left + 10u}
.param half    = {vdd/2}

* supplies
Vdd     vdd     0       {vdd}
Vpix    vddpix  0       {vdd}

* pixel bias, master legs stood in by current sources
Xbias0  vdd 0 ps0 pl0 nl0  sokbias_pixbias
Xbias1  vdd 0 ps1 pl1 nl1  sokbias_pixbias
Xbias2  vdd 0 ps2 pl2 nl2  sokbias_pixbias
Ips0    ps0     0       {i_ps}
Ipl0    pl0     0       {i_pl}
In0     vdd     nl0     {i_n}
Ips1    ps1     0       {i_ps}
Ipl1    pl1     0       {i_pl}
In1     vdd     nl1     {i_n}
Ips2    ps2     0       {i_ps}
Ipl2    pl2     0       {i_pl}
In2     vdd     nl2     {i_n}

* bias line wiring, also keeps the current-fed nodes from stalling the timestep
Cps0    ps0     0       100f
Cpl0    pl0     0       100f
Cnl0    nl0     0       100f
Cps1    ps1     0       100f
Cpl1    pl1     0       100f
Cnl1    nl1     0       100f
Cps2    ps2     0       100f
Cpl2    pl2     0       100f
Cnl2    nl2     0       100f

* pixels, pixel 2 is the edge of the row with its FPN on VDD
Xpix0   vddpix 0 pd0 ps0 pl0 nl0 fp1 fp0 dir0  sokbias_pixel
Xpix1   vddpix 0 pd1 ps1 pl1 nl1 fp2 fp1 dir1  sokbias_pixel
Xpix2   vddpix 0 pd2 ps2 pl2 nl2 vddpix fp2 dir2  sokbias_pixel

* copy of a left neighbour's FPN input on FP of pixel 0, as in the row
Xdum0ip fpd0b  fp0   vddpix vddpix sg13_lv_pmos w=0.6u  l=1u  ng=1 m=1
Xdum0in fpd0b  fp0   fpd0s  0      sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
Xdum0is fpd0s  nl0   0      0      sg13_lv_nmos w=0.6u  l=15u ng=1 m=1
Xdum0ap fpd0i  fpd0b vddpix vddpix sg13_lv_pmos w=0.3u  l=1u  ng=1 m=1
Xdum0an fpd0i  fpd0b 0      0      sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
Xdum0bp vddpix fpd0i vddpix vddpix sg13_lv_pmos w=0.3u  l=2u  ng=1 m=2
Xdum0bn 0      fpd0i 0      0      sg13_lv_nmos w=0.15u l=2u  ng=1 m=2

* photodiodes
Cpd0    pd0     0       50f
Cpd1    pd1     0       50f
Cpd2    pd2     0       50f
Idark0  vdd     pd0     0.5n
Idark1  vdd     pd1     0.5n
Idark2  vdd     pd2     0.5n
Gph0    vdd     pd0     light0  0  100n
Gph1    vdd     pd1     light1  0  100n
Gph2    vdd     pd2     light2  0  100n

* light, right sweep, all dark, left sweep
Vlight0 light0  0  pwl(0 0 2u 0 2.01u 1 {t_dark} 1 {t_dark+10n} 0 {t_left+2u} 0 {t_left+2u+10n} 1)
Vlight1 light1  0  pwl(0 0 3u 0 3.01u 1 {t_dark} 1 {t_dark+10n} 0 {t_left+1u} 0 {t_left+1u+10n} 1)
Vlight2 light2  0  pwl(0 0 4u 0 4.01u 1 {t_dark} 1 {t_dark+10n} 0 {t_left}    0 {t_left+10n}    1)

.option method=gear reltol=1e-4
.save v(light1) v(xpix1.f) v(fp1) v(xpix1.r) v(dir1) v(xpix1.t) v(xpix1.s) i(vpix)
.save v(xpix1.fb) v(xpix1.fpb) v(xpix1.rb) v(xpix1.fpnb)
.save v(xpix1.fbr) v(xpix1.fpbr) v(xpix1.rbr) v(xpix1.fpnbr) v(xpix1.swg)
.save @n.xpix1.xmi1s.nsg13_lv_nmos[ids] @n.xpix1.xmi2s.nsg13_lv_nmos[ids]
.save @n.xpix1.xmi3s.nsg13_lv_nmos[ids] @n.xpix1.xmi4s.nsg13_lv_nmos[ids]

.tran 5n {t_stop}

* delays of pixel 1
.meas tran fall_delay  trig v(light1) val=0.5 fall=1 targ v(xpix1.f) val={half} rise=1
.meas tran rise_delay  trig v(light1) val=0.5 rise=1 targ v(xpix1.r) val={half} fall=1
.meas tran f_left      when v(xpix1.f)={half} fall=1 td={t_left+1u}
.meas tran fp_left     when v(fp1)={half}     fall=1 td={t_left+1u}
.meas tran t_left_rise when v(xpix1.t)={half} rise=1 td={t_left+1u}
.meas tran s_left_fall when v(xpix1.s)={half} fall=1 td={t_left+1u}

* pulse widths as the area under DIR, zero when there is no pulse
.meas tran pref_area   integ v(dir1) from=2u to={t_dark}
.meas tran null_area   integ v(dir1) from={t_left} to={t_stop}

* supply per pixel, settled lit, settled dark and over the left sweep
.meas tran idd_lit     avg i(vpix) from={t_dark-1u} to={t_dark}
.meas tran idd_dark    avg i(vpix) from={t_left-1u} to={t_left}
.meas tran idd_sweep   avg i(vpix) from={t_left} to={t_stop}

* starved inverter peak current, an upper bound of the crowbar
.meas tran inv1_peak   max @n.xpix1.xmi1s.nsg13_lv_nmos[ids]
.meas tran inv2_peak   max @n.xpix1.xmi2s.nsg13_lv_nmos[ids]
.meas tran inv3_peak   max @n.xpix1.xmi3s.nsg13_lv_nmos[ids]
.meas tran inv4_peak   max @n.xpix1.xmi4s.nsg13_lv_nmos[ids]

* figures
.meas tran fall_delay_us  param='fall_delay*1e6'
.meas tran rise_delay_us  param='rise_delay*1e6'
.meas tran lead_ns        param='(f_left-fp_left)*1e9'
.meas tran logic_lead_ns  param='(t_left_rise-s_left_fall)*1e9'
.meas tran pref_pulse_ns  param='pref_area/vdd*1e9'
.meas tran null_pulse_ns  param='floor(null_area/vdd*1e10+0.5)/10'
.meas tran idd_dark_na    param='-idd_dark/3*1e9'
.meas tran idd_lit_na     param='-idd_lit/3*1e9'
.meas tran idd_sweep_na   param='-idd_sweep/3*1e9'
.meas tran crowbar_na     param='max(max(inv1_peak,inv2_peak),max(inv3_peak,inv4_peak))*1e9'
* restored edges, 20% to 80% of VDD
.param low20 = {0.2*vdd}
.param high80 = {0.8*vdd}
.meas tran fbr_up    trig v(xpix1.fbr)   val={low20}  rise=1 targ v(xpix1.fbr)   val={high80} rise=1
.meas tran fbr_dn    trig v(xpix1.fbr)   val={high80} fall=1 targ v(xpix1.fbr)   val={low20}  fall=1
.meas tran rbr_up    trig v(xpix1.rbr)   val={low20}  rise=1 targ v(xpix1.rbr)   val={high80} rise=1
.meas tran rbr_dn    trig v(xpix1.rbr)   val={high80} fall=1 targ v(xpix1.rbr)   val={low20}  fall=1
.meas tran fpbr_up   trig v(xpix1.fpbr)  val={low20}  rise=1 targ v(xpix1.fpbr)  val={high80} rise=1
.meas tran fpbr_dn   trig v(xpix1.fpbr)  val={high80} fall=1 targ v(xpix1.fpbr)  val={low20}  fall=1
.meas tran fpnbr_up  trig v(xpix1.fpnbr) val={low20}  rise=1 targ v(xpix1.fpnbr) val={high80} rise=1
.meas tran fpnbr_dn  trig v(xpix1.fpnbr) val={high80} fall=1 targ v(xpix1.fpnbr) val={low20}  fall=1
.meas tran swg_up    trig v(xpix1.swg)   val={low20}  rise=1 targ v(xpix1.swg)   val={high80} rise=1
.meas tran swg_dn    trig v(xpix1.swg)   val={high80} fall=1 targ v(xpix1.swg)   val={low20}  fall=1

* trips referred to the slow node, starved stage against its restored edge
.meas tran f_fb_up   find v(xpix1.f) when v(xpix1.fb)={half} rise=1
.meas tran f_fbr_up  find v(xpix1.f) when v(xpix1.fbr)={half} rise=1
.meas tran f_fb_dn   find v(xpix1.f) when v(xpix1.fb)={half} fall=1
.meas tran f_fbr_dn  find v(xpix1.f) when v(xpix1.fbr)={half} fall=1
.meas tran r_rb_up   find v(xpix1.r) when v(xpix1.rb)={half} rise=1
.meas tran r_rbr_up  find v(xpix1.r) when v(xpix1.rbr)={half} rise=1
.meas tran r_rb_dn   find v(xpix1.r) when v(xpix1.rb)={half} fall=1
.meas tran r_rbr_dn  find v(xpix1.r) when v(xpix1.rbr)={half} fall=1
.meas tran p_fpb_up  find v(fp1) when v(xpix1.fpb)={half} rise=1
.meas tran p_fpbr_up find v(fp1) when v(xpix1.fpbr)={half} rise=1
.meas tran p_fpb_dn  find v(fp1) when v(xpix1.fpb)={half} fall=1
.meas tran p_fpbr_dn find v(fp1) when v(xpix1.fpbr)={half} fall=1
.meas tran edge_ns   param='max(max(max(fbr_up,fbr_dn),max(rbr_up,rbr_dn)),max(max(fpbr_up,fpbr_dn),max(max(fpnbr_up,fpnbr_dn),max(swg_up,swg_dn))))*1e9'
.meas tran trip_mv   param='max(max(max(abs(f_fbr_up-f_fb_up),abs(f_fbr_dn-f_fb_dn)),max(abs(r_rbr_up-r_rb_up),abs(r_rbr_dn-r_rb_dn))),max(abs(p_fpbr_up-p_fpb_up),abs(p_fpbr_dn-p_fpb_dn)))*1e3'
.end
