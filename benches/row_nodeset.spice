* ------------------------------------------------------------------------------
* row_nodeset.spice   dark state of the row, written by scripts/nodeset.py
* ------------------------------------------------------------------------------
* reference output and injector line
.nodeset v(xrow.iin)={0.504+(-0.143)*dset/3} v(xrow.vbp)={vdd-(0.435+(0.000)*dset/3)} v(xrow.vbpc)={vdd-(0.546+(0.000)*dset/3)} v(xrow.vbpi)={vdd-(0.000+(0.000)*dset/3)}
* pixel bias lines
.nodeset v(xrow.ps0)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps1)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps2)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps3)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps4)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps5)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps6)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps7)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps8)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps9)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps10)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps11)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps12)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps13)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps14)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps15)={vdd-(0.403+(-0.070)*dset/3)} v(xrow.ps16)={vdd-(0.403+(-0.070)*dset/3)}
.nodeset v(xrow.pl0)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl1)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl2)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl3)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl4)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl5)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl6)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl7)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl8)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl9)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl10)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl11)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl12)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl13)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl14)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl15)={vdd-(0.367+(-0.060)*dset/3)} v(xrow.pl16)={vdd-(0.367+(-0.060)*dset/3)}
.nodeset v(xrow.nl0)={0.250+(-0.074)*dset/3} v(xrow.nl1)={0.250+(-0.074)*dset/3} v(xrow.nl2)={0.250+(-0.074)*dset/3} v(xrow.nl3)={0.250+(-0.074)*dset/3} v(xrow.nl4)={0.250+(-0.074)*dset/3} v(xrow.nl5)={0.250+(-0.074)*dset/3} v(xrow.nl6)={0.250+(-0.074)*dset/3} v(xrow.nl7)={0.250+(-0.074)*dset/3} v(xrow.nl8)={0.250+(-0.074)*dset/3} v(xrow.nl9)={0.250+(-0.074)*dset/3} v(xrow.nl10)={0.250+(-0.074)*dset/3} v(xrow.nl11)={0.250+(-0.074)*dset/3} v(xrow.nl12)={0.250+(-0.074)*dset/3} v(xrow.nl13)={0.250+(-0.074)*dset/3} v(xrow.nl14)={0.250+(-0.074)*dset/3} v(xrow.nl15)={0.250+(-0.074)*dset/3} v(xrow.nl16)={0.250+(-0.074)*dset/3}
* master
.nodeset v(xrow.xmaster.bd)={0.212+(-0.058)*dset/3} v(xrow.xmaster.ic0)={0.458+(-0.105)*dset/3} v(xrow.xmaster.iw0)={0.480+(-0.123)*dset/3} v(xrow.xmaster.vgn)={0.208+(-0.059)*dset/3} v(xrow.xmaster.vcp)={vdd-(0.443+(-0.084)*dset/3)} v(xrow.xmaster.vgp)={vdd-(0.376+(-0.062)*dset/3)} v(xrow.xmaster.pds)={vdd-(0.130+(-0.030)*dset/3)}
.nodeset v(xrow.xmaster.lm[0])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[1])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[2])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[3])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[4])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[5])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[6])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[7])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[8])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[9])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[10])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[11])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[12])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[13])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[14])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[15])={0.212+(-0.058)*dset/3} v(xrow.xmaster.lm[16])={0.212+(-0.058)*dset/3}
.nodeset v(xrow.xmaster.sm[0])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[1])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[2])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[3])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[4])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[5])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[6])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[7])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[8])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[9])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[10])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[11])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[12])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[13])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[14])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[15])={0.212+(-0.058)*dset/3} v(xrow.xmaster.sm[16])={0.212+(-0.058)*dset/3}
.nodeset v(xrow.xmaster.nm[0])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[1])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[2])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[3])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[4])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[5])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[6])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[7])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[8])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[9])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[10])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[11])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[12])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[13])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[14])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[15])={vdd-(0.131+(-0.031)*dset/3)} v(xrow.xmaster.nm[16])={vdd-(0.131+(-0.031)*dset/3)}
.nodeset v(xrow.xmaster.en[1])={dset>=1 ? vdd : 0} v(xrow.xmaster.en[2])={dset>=2 ? vdd : 0} v(xrow.xmaster.en[3])={dset>=3 ? vdd : 0}
.nodeset v(xrow.xmaster.jc)=0 v(xrow.xmaster.jc0)=0 v(xrow.xmaster.jd0)=0 v(xrow.xmaster.jw0)=0
.nodeset v(xrow.xmaster.jc[1])=0 v(xrow.xmaster.jc[2])=0 v(xrow.xmaster.jc[3])=0 v(xrow.xmaster.jd[1])=0 v(xrow.xmaster.jd[2])=0 v(xrow.xmaster.jd[3])=0 v(xrow.xmaster.jt[1])=0 v(xrow.xmaster.jt[2])=0 v(xrow.xmaster.jt[3])=0 v(xrow.xmaster.ju[1])=0 v(xrow.xmaster.ju[2])=0 v(xrow.xmaster.ju[3])=0 v(xrow.xmaster.jw[1])=0 v(xrow.xmaster.jw[2])=0 v(xrow.xmaster.jw[3])=0
.nodeset v(xrow.xmaster.ic[1])={dset>=1 ? 0.353 : 0} v(xrow.xmaster.ic[2])={dset>=2 ? 0.353 : 0} v(xrow.xmaster.ic[3])={dset>=3 ? 0.353 : 0}
.nodeset v(xrow.xmaster.iw[1])={dset>=1 ? 0.357 : 0} v(xrow.xmaster.iw[2])={dset>=2 ? 0.357 : 0} v(xrow.xmaster.iw[3])={dset>=3 ? 0.357 : 0}
.nodeset v(xrow.xmaster.id[1])={dset>=1 ? 0.148 : 0} v(xrow.xmaster.id[2])={dset>=2 ? 0.148 : 0} v(xrow.xmaster.id[3])={dset>=3 ? 0.148 : 0}
.nodeset v(xrow.xmaster.it[1])={dset>=1 ? 0.033 : 0} v(xrow.xmaster.it[2])={dset>=2 ? 0.033 : 0} v(xrow.xmaster.it[3])={dset>=3 ? 0.033 : 0}
.nodeset v(xrow.xmaster.iu[1])={dset>=1 ? 0.013 : 0} v(xrow.xmaster.iu[2])={dset>=2 ? 0.013 : 0} v(xrow.xmaster.iu[3])={dset>=3 ? 0.013 : 0}
* photodiodes and pixels, dark
.nodeset v(pd0)=0.09 v(pd1)=0.09 v(pd2)=0.09 v(pd3)=0.09 v(pd4)=0.09 v(pd5)=0.09 v(pd6)=0.09 v(pd7)=0.09 v(pd8)=0.09 v(pd9)=0.09 v(pd10)=0.09 v(pd11)=0.09 v(pd12)=0.09 v(pd13)=0.09 v(pd14)=0.09 v(pd15)=0.09 v(pd16)=0.09
.nodeset v(xrow.fp0)={vdd} v(xrow.fp1)={vdd} v(xrow.fp2)={vdd} v(xrow.fp3)={vdd} v(xrow.fp4)={vdd} v(xrow.fp5)={vdd} v(xrow.fp6)={vdd} v(xrow.fp7)={vdd} v(xrow.fp8)={vdd} v(xrow.fp9)={vdd} v(xrow.fp10)={vdd} v(xrow.fp11)={vdd} v(xrow.fp12)={vdd} v(xrow.fp13)={vdd} v(xrow.fp14)={vdd} v(xrow.fp15)={vdd} v(xrow.fp16)={vdd}
.nodeset v(xrow.xpix0.f)={vdd} v(xrow.xpix0.r)={vdd} v(xrow.xpix0.fbi)={vdd} v(xrow.xpix0.fpbi)={vdd} v(xrow.xpix0.rbi)={vdd} v(xrow.xpix0.fpnbi)={vdd} v(xrow.xpix0.dg)={vdd} v(xrow.xpix0.fb)=0 v(xrow.xpix0.fpb)=0 v(xrow.xpix0.rb)=0 v(xrow.xpix0.fpnb)=0 v(xrow.xpix0.fb_s)=0 v(xrow.xpix0.fpb_s)=0 v(xrow.xpix0.rb_s)=0 v(xrow.xpix0.fpnb_s)=0 v(xrow.xpix0.fbr)=0 v(xrow.xpix0.fpbr)=0 v(xrow.xpix0.rbr)=0 v(xrow.xpix0.fpnbr)=0 v(xrow.xpix0.swg)=0 v(xrow.xpix0.t)=0 v(xrow.xpix0.s)=0 v(xrow.xpix0.da)=0
.nodeset v(xrow.xpix1.f)={vdd} v(xrow.xpix1.r)={vdd} v(xrow.xpix1.fbi)={vdd} v(xrow.xpix1.fpbi)={vdd} v(xrow.xpix1.rbi)={vdd} v(xrow.xpix1.fpnbi)={vdd} v(xrow.xpix1.dg)={vdd} v(xrow.xpix1.fb)=0 v(xrow.xpix1.fpb)=0 v(xrow.xpix1.rb)=0 v(xrow.xpix1.fpnb)=0 v(xrow.xpix1.fb_s)=0 v(xrow.xpix1.fpb_s)=0 v(xrow.xpix1.rb_s)=0 v(xrow.xpix1.fpnb_s)=0 v(xrow.xpix1.fbr)=0 v(xrow.xpix1.fpbr)=0 v(xrow.xpix1.rbr)=0 v(xrow.xpix1.fpnbr)=0 v(xrow.xpix1.swg)=0 v(xrow.xpix1.t)=0 v(xrow.xpix1.s)=0 v(xrow.xpix1.da)=0
.nodeset v(xrow.xpix2.f)={vdd} v(xrow.xpix2.r)={vdd} v(xrow.xpix2.fbi)={vdd} v(xrow.xpix2.fpbi)={vdd} v(xrow.xpix2.rbi)={vdd} v(xrow.xpix2.fpnbi)={vdd} v(xrow.xpix2.dg)={vdd} v(xrow.xpix2.fb)=0 v(xrow.xpix2.fpb)=0 v(xrow.xpix2.rb)=0 v(xrow.xpix2.fpnb)=0 v(xrow.xpix2.fb_s)=0 v(xrow.xpix2.fpb_s)=0 v(xrow.xpix2.rb_s)=0 v(xrow.xpix2.fpnb_s)=0 v(xrow.xpix2.fbr)=0 v(xrow.xpix2.fpbr)=0 v(xrow.xpix2.rbr)=0 v(xrow.xpix2.fpnbr)=0 v(xrow.xpix2.swg)=0 v(xrow.xpix2.t)=0 v(xrow.xpix2.s)=0 v(xrow.xpix2.da)=0
.nodeset v(xrow.xpix3.f)={vdd} v(xrow.xpix3.r)={vdd} v(xrow.xpix3.fbi)={vdd} v(xrow.xpix3.fpbi)={vdd} v(xrow.xpix3.rbi)={vdd} v(xrow.xpix3.fpnbi)={vdd} v(xrow.xpix3.dg)={vdd} v(xrow.xpix3.fb)=0 v(xrow.xpix3.fpb)=0 v(xrow.xpix3.rb)=0 v(xrow.xpix3.fpnb)=0 v(xrow.xpix3.fb_s)=0 v(xrow.xpix3.fpb_s)=0 v(xrow.xpix3.rb_s)=0 v(xrow.xpix3.fpnb_s)=0 v(xrow.xpix3.fbr)=0 v(xrow.xpix3.fpbr)=0 v(xrow.xpix3.rbr)=0 v(xrow.xpix3.fpnbr)=0 v(xrow.xpix3.swg)=0 v(xrow.xpix3.t)=0 v(xrow.xpix3.s)=0 v(xrow.xpix3.da)=0
.nodeset v(xrow.xpix4.f)={vdd} v(xrow.xpix4.r)={vdd} v(xrow.xpix4.fbi)={vdd} v(xrow.xpix4.fpbi)={vdd} v(xrow.xpix4.rbi)={vdd} v(xrow.xpix4.fpnbi)={vdd} v(xrow.xpix4.dg)={vdd} v(xrow.xpix4.fb)=0 v(xrow.xpix4.fpb)=0 v(xrow.xpix4.rb)=0 v(xrow.xpix4.fpnb)=0 v(xrow.xpix4.fb_s)=0 v(xrow.xpix4.fpb_s)=0 v(xrow.xpix4.rb_s)=0 v(xrow.xpix4.fpnb_s)=0 v(xrow.xpix4.fbr)=0 v(xrow.xpix4.fpbr)=0 v(xrow.xpix4.rbr)=0 v(xrow.xpix4.fpnbr)=0 v(xrow.xpix4.swg)=0 v(xrow.xpix4.t)=0 v(xrow.xpix4.s)=0 v(xrow.xpix4.da)=0
.nodeset v(xrow.xpix5.f)={vdd} v(xrow.xpix5.r)={vdd} v(xrow.xpix5.fbi)={vdd} v(xrow.xpix5.fpbi)={vdd} v(xrow.xpix5.rbi)={vdd} v(xrow.xpix5.fpnbi)={vdd} v(xrow.xpix5.dg)={vdd} v(xrow.xpix5.fb)=0 v(xrow.xpix5.fpb)=0 v(xrow.xpix5.rb)=0 v(xrow.xpix5.fpnb)=0 v(xrow.xpix5.fb_s)=0 v(xrow.xpix5.fpb_s)=0 v(xrow.xpix5.rb_s)=0 v(xrow.xpix5.fpnb_s)=0 v(xrow.xpix5.fbr)=0 v(xrow.xpix5.fpbr)=0 v(xrow.xpix5.rbr)=0 v(xrow.xpix5.fpnbr)=0 v(xrow.xpix5.swg)=0 v(xrow.xpix5.t)=0 v(xrow.xpix5.s)=0 v(xrow.xpix5.da)=0
.nodeset v(xrow.xpix6.f)={vdd} v(xrow.xpix6.r)={vdd} v(xrow.xpix6.fbi)={vdd} v(xrow.xpix6.fpbi)={vdd} v(xrow.xpix6.rbi)={vdd} v(xrow.xpix6.fpnbi)={vdd} v(xrow.xpix6.dg)={vdd} v(xrow.xpix6.fb)=0 v(xrow.xpix6.fpb)=0 v(xrow.xpix6.rb)=0 v(xrow.xpix6.fpnb)=0 v(xrow.xpix6.fb_s)=0 v(xrow.xpix6.fpb_s)=0 v(xrow.xpix6.rb_s)=0 v(xrow.xpix6.fpnb_s)=0 v(xrow.xpix6.fbr)=0 v(xrow.xpix6.fpbr)=0 v(xrow.xpix6.rbr)=0 v(xrow.xpix6.fpnbr)=0 v(xrow.xpix6.swg)=0 v(xrow.xpix6.t)=0 v(xrow.xpix6.s)=0 v(xrow.xpix6.da)=0
.nodeset v(xrow.xpix7.f)={vdd} v(xrow.xpix7.r)={vdd} v(xrow.xpix7.fbi)={vdd} v(xrow.xpix7.fpbi)={vdd} v(xrow.xpix7.rbi)={vdd} v(xrow.xpix7.fpnbi)={vdd} v(xrow.xpix7.dg)={vdd} v(xrow.xpix7.fb)=0 v(xrow.xpix7.fpb)=0 v(xrow.xpix7.rb)=0 v(xrow.xpix7.fpnb)=0 v(xrow.xpix7.fb_s)=0 v(xrow.xpix7.fpb_s)=0 v(xrow.xpix7.rb_s)=0 v(xrow.xpix7.fpnb_s)=0 v(xrow.xpix7.fbr)=0 v(xrow.xpix7.fpbr)=0 v(xrow.xpix7.rbr)=0 v(xrow.xpix7.fpnbr)=0 v(xrow.xpix7.swg)=0 v(xrow.xpix7.t)=0 v(xrow.xpix7.s)=0 v(xrow.xpix7.da)=0
.nodeset v(xrow.xpix8.f)={vdd} v(xrow.xpix8.r)={vdd} v(xrow.xpix8.fbi)={vdd} v(xrow.xpix8.fpbi)={vdd} v(xrow.xpix8.rbi)={vdd} v(xrow.xpix8.fpnbi)={vdd} v(xrow.xpix8.dg)={vdd} v(xrow.xpix8.fb)=0 v(xrow.xpix8.fpb)=0 v(xrow.xpix8.rb)=0 v(xrow.xpix8.fpnb)=0 v(xrow.xpix8.fb_s)=0 v(xrow.xpix8.fpb_s)=0 v(xrow.xpix8.rb_s)=0 v(xrow.xpix8.fpnb_s)=0 v(xrow.xpix8.fbr)=0 v(xrow.xpix8.fpbr)=0 v(xrow.xpix8.rbr)=0 v(xrow.xpix8.fpnbr)=0 v(xrow.xpix8.swg)=0 v(xrow.xpix8.t)=0 v(xrow.xpix8.s)=0 v(xrow.xpix8.da)=0
.nodeset v(xrow.xpix9.f)={vdd} v(xrow.xpix9.r)={vdd} v(xrow.xpix9.fbi)={vdd} v(xrow.xpix9.fpbi)={vdd} v(xrow.xpix9.rbi)={vdd} v(xrow.xpix9.fpnbi)={vdd} v(xrow.xpix9.dg)={vdd} v(xrow.xpix9.fb)=0 v(xrow.xpix9.fpb)=0 v(xrow.xpix9.rb)=0 v(xrow.xpix9.fpnb)=0 v(xrow.xpix9.fb_s)=0 v(xrow.xpix9.fpb_s)=0 v(xrow.xpix9.rb_s)=0 v(xrow.xpix9.fpnb_s)=0 v(xrow.xpix9.fbr)=0 v(xrow.xpix9.fpbr)=0 v(xrow.xpix9.rbr)=0 v(xrow.xpix9.fpnbr)=0 v(xrow.xpix9.swg)=0 v(xrow.xpix9.t)=0 v(xrow.xpix9.s)=0 v(xrow.xpix9.da)=0
.nodeset v(xrow.xpix10.f)={vdd} v(xrow.xpix10.r)={vdd} v(xrow.xpix10.fbi)={vdd} v(xrow.xpix10.fpbi)={vdd} v(xrow.xpix10.rbi)={vdd} v(xrow.xpix10.fpnbi)={vdd} v(xrow.xpix10.dg)={vdd} v(xrow.xpix10.fb)=0 v(xrow.xpix10.fpb)=0 v(xrow.xpix10.rb)=0 v(xrow.xpix10.fpnb)=0 v(xrow.xpix10.fb_s)=0 v(xrow.xpix10.fpb_s)=0 v(xrow.xpix10.rb_s)=0 v(xrow.xpix10.fpnb_s)=0 v(xrow.xpix10.fbr)=0 v(xrow.xpix10.fpbr)=0 v(xrow.xpix10.rbr)=0 v(xrow.xpix10.fpnbr)=0 v(xrow.xpix10.swg)=0 v(xrow.xpix10.t)=0 v(xrow.xpix10.s)=0 v(xrow.xpix10.da)=0
.nodeset v(xrow.xpix11.f)={vdd} v(xrow.xpix11.r)={vdd} v(xrow.xpix11.fbi)={vdd} v(xrow.xpix11.fpbi)={vdd} v(xrow.xpix11.rbi)={vdd} v(xrow.xpix11.fpnbi)={vdd} v(xrow.xpix11.dg)={vdd} v(xrow.xpix11.fb)=0 v(xrow.xpix11.fpb)=0 v(xrow.xpix11.rb)=0 v(xrow.xpix11.fpnb)=0 v(xrow.xpix11.fb_s)=0 v(xrow.xpix11.fpb_s)=0 v(xrow.xpix11.rb_s)=0 v(xrow.xpix11.fpnb_s)=0 v(xrow.xpix11.fbr)=0 v(xrow.xpix11.fpbr)=0 v(xrow.xpix11.rbr)=0 v(xrow.xpix11.fpnbr)=0 v(xrow.xpix11.swg)=0 v(xrow.xpix11.t)=0 v(xrow.xpix11.s)=0 v(xrow.xpix11.da)=0
.nodeset v(xrow.xpix12.f)={vdd} v(xrow.xpix12.r)={vdd} v(xrow.xpix12.fbi)={vdd} v(xrow.xpix12.fpbi)={vdd} v(xrow.xpix12.rbi)={vdd} v(xrow.xpix12.fpnbi)={vdd} v(xrow.xpix12.dg)={vdd} v(xrow.xpix12.fb)=0 v(xrow.xpix12.fpb)=0 v(xrow.xpix12.rb)=0 v(xrow.xpix12.fpnb)=0 v(xrow.xpix12.fb_s)=0 v(xrow.xpix12.fpb_s)=0 v(xrow.xpix12.rb_s)=0 v(xrow.xpix12.fpnb_s)=0 v(xrow.xpix12.fbr)=0 v(xrow.xpix12.fpbr)=0 v(xrow.xpix12.rbr)=0 v(xrow.xpix12.fpnbr)=0 v(xrow.xpix12.swg)=0 v(xrow.xpix12.t)=0 v(xrow.xpix12.s)=0 v(xrow.xpix12.da)=0
.nodeset v(xrow.xpix13.f)={vdd} v(xrow.xpix13.r)={vdd} v(xrow.xpix13.fbi)={vdd} v(xrow.xpix13.fpbi)={vdd} v(xrow.xpix13.rbi)={vdd} v(xrow.xpix13.fpnbi)={vdd} v(xrow.xpix13.dg)={vdd} v(xrow.xpix13.fb)=0 v(xrow.xpix13.fpb)=0 v(xrow.xpix13.rb)=0 v(xrow.xpix13.fpnb)=0 v(xrow.xpix13.fb_s)=0 v(xrow.xpix13.fpb_s)=0 v(xrow.xpix13.rb_s)=0 v(xrow.xpix13.fpnb_s)=0 v(xrow.xpix13.fbr)=0 v(xrow.xpix13.fpbr)=0 v(xrow.xpix13.rbr)=0 v(xrow.xpix13.fpnbr)=0 v(xrow.xpix13.swg)=0 v(xrow.xpix13.t)=0 v(xrow.xpix13.s)=0 v(xrow.xpix13.da)=0
.nodeset v(xrow.xpix14.f)={vdd} v(xrow.xpix14.r)={vdd} v(xrow.xpix14.fbi)={vdd} v(xrow.xpix14.fpbi)={vdd} v(xrow.xpix14.rbi)={vdd} v(xrow.xpix14.fpnbi)={vdd} v(xrow.xpix14.dg)={vdd} v(xrow.xpix14.fb)=0 v(xrow.xpix14.fpb)=0 v(xrow.xpix14.rb)=0 v(xrow.xpix14.fpnb)=0 v(xrow.xpix14.fb_s)=0 v(xrow.xpix14.fpb_s)=0 v(xrow.xpix14.rb_s)=0 v(xrow.xpix14.fpnb_s)=0 v(xrow.xpix14.fbr)=0 v(xrow.xpix14.fpbr)=0 v(xrow.xpix14.rbr)=0 v(xrow.xpix14.fpnbr)=0 v(xrow.xpix14.swg)=0 v(xrow.xpix14.t)=0 v(xrow.xpix14.s)=0 v(xrow.xpix14.da)=0
.nodeset v(xrow.xpix15.f)={vdd} v(xrow.xpix15.r)={vdd} v(xrow.xpix15.fbi)={vdd} v(xrow.xpix15.fpbi)={vdd} v(xrow.xpix15.rbi)={vdd} v(xrow.xpix15.fpnbi)={vdd} v(xrow.xpix15.dg)={vdd} v(xrow.xpix15.fb)=0 v(xrow.xpix15.fpb)=0 v(xrow.xpix15.rb)=0 v(xrow.xpix15.fpnb)=0 v(xrow.xpix15.fb_s)=0 v(xrow.xpix15.fpb_s)=0 v(xrow.xpix15.rb_s)=0 v(xrow.xpix15.fpnb_s)=0 v(xrow.xpix15.fbr)=0 v(xrow.xpix15.fpbr)=0 v(xrow.xpix15.rbr)=0 v(xrow.xpix15.fpnbr)=0 v(xrow.xpix15.swg)=0 v(xrow.xpix15.t)=0 v(xrow.xpix15.s)=0 v(xrow.xpix15.da)=0
.nodeset v(xrow.xpix16.f)={vdd} v(xrow.xpix16.r)={vdd} v(xrow.xpix16.fbi)={vdd} v(xrow.xpix16.fpbi)={vdd} v(xrow.xpix16.rbi)={vdd} v(xrow.xpix16.fpnbi)={vdd} v(xrow.xpix16.dg)={vdd} v(xrow.xpix16.fb)=0 v(xrow.xpix16.fpb)=0 v(xrow.xpix16.rb)=0 v(xrow.xpix16.fpnb)=0 v(xrow.xpix16.fb_s)=0 v(xrow.xpix16.fpb_s)=0 v(xrow.xpix16.rb_s)=0 v(xrow.xpix16.fpnb_s)=0 v(xrow.xpix16.fbr)=0 v(xrow.xpix16.fpbr)=0 v(xrow.xpix16.rbr)=0 v(xrow.xpix16.fpnbr)=0 v(xrow.xpix16.swg)=0 v(xrow.xpix16.t)=0 v(xrow.xpix16.s)=0 v(xrow.xpix16.da)=0
* copy of a neighbour's FPN input on FP0
.nodeset v(xrow.fpd0b)=0 v(xrow.fpd0s)=0 v(xrow.fpd0i)={vdd}
.nodeset v(dir0)=0 v(dir1)=0 v(dir2)=0 v(dir3)=0 v(dir4)=0 v(dir5)=0 v(dir6)=0 v(dir7)=0 v(dir8)=0 v(dir9)=0 v(dir10)=0 v(dir11)=0 v(dir12)=0 v(dir13)=0 v(dir14)=0 v(dir15)=0
