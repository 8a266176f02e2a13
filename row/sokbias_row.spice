* ------------------------------------------------------------------------------
* sokbias_row.spice   the 17-pixel row with its bias
* ------------------------------------------------------------------------------
* Pixel 16 is the edge pixel: its FPN is tied to VDD, so that FP16 carries the
* same two inverter inputs as every other F', and its DIR is left on an
* unloaded node. The photodiodes are not part of the row.

.include row/sokbias_wires.spice

.subckt sokbias_row VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 DSET1 DSET0 INJ_EN
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 INJ8 INJ9 INJ10 INJ11 INJ12 INJ13 INJ14 INJ15 INJ16
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 PD16
+ IPIN
+ DIR0 DIR1 DIR2 DIR3 DIR4 DIR5 DIR6 DIR7 DIR8 DIR9 DIR10 DIR11 DIR12 DIR13 DIR14 DIR15

* ------------------------------------------------------------------------------
* Reference, test mirror and master
* ------------------------------------------------------------------------------

Xref     VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 IIN VBP VBPC  sokbias_ref
Xtest    VDD VBP VBPC IPIN                             sokbias_testmirror

Xmaster  VDD VSS IIN DSET1 DSET0 INJ_EN
+ PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 PS16
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 PL16
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14 NL15 NL16
+ VBPI  sokbias_master

Xwires   VSS IIN VBP VBPC VBPI
+ PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 PS16
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 PL16
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14 NL15 NL16
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15 FP16
+ sokbias_wires

* ------------------------------------------------------------------------------
* Pixel bias loads
* ------------------------------------------------------------------------------

Xpb0     VDD VSS PS0  PL0  NL0   sokbias_pixbias
Xpb1     VDD VSS PS1  PL1  NL1   sokbias_pixbias
Xpb2     VDD VSS PS2  PL2  NL2   sokbias_pixbias
Xpb3     VDD VSS PS3  PL3  NL3   sokbias_pixbias
Xpb4     VDD VSS PS4  PL4  NL4   sokbias_pixbias
Xpb5     VDD VSS PS5  PL5  NL5   sokbias_pixbias
Xpb6     VDD VSS PS6  PL6  NL6   sokbias_pixbias
Xpb7     VDD VSS PS7  PL7  NL7   sokbias_pixbias
Xpb8     VDD VSS PS8  PL8  NL8   sokbias_pixbias
Xpb9     VDD VSS PS9  PL9  NL9   sokbias_pixbias
Xpb10    VDD VSS PS10 PL10 NL10  sokbias_pixbias
Xpb11    VDD VSS PS11 PL11 NL11  sokbias_pixbias
Xpb12    VDD VSS PS12 PL12 NL12  sokbias_pixbias
Xpb13    VDD VSS PS13 PL13 NL13  sokbias_pixbias
Xpb14    VDD VSS PS14 PL14 NL14  sokbias_pixbias
Xpb15    VDD VSS PS15 PL15 NL15  sokbias_pixbias
Xpb16    VDD VSS PS16 PL16 NL16  sokbias_pixbias

* ------------------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------------------

Xpix0    VDD VSS PD0  PS0  PL0  NL0  FP1  FP0  DIR0   sokbias_pixel
Xpix1    VDD VSS PD1  PS1  PL1  NL1  FP2  FP1  DIR1   sokbias_pixel
Xpix2    VDD VSS PD2  PS2  PL2  NL2  FP3  FP2  DIR2   sokbias_pixel
Xpix3    VDD VSS PD3  PS3  PL3  NL3  FP4  FP3  DIR3   sokbias_pixel
Xpix4    VDD VSS PD4  PS4  PL4  NL4  FP5  FP4  DIR4   sokbias_pixel
Xpix5    VDD VSS PD5  PS5  PL5  NL5  FP6  FP5  DIR5   sokbias_pixel
Xpix6    VDD VSS PD6  PS6  PL6  NL6  FP7  FP6  DIR6   sokbias_pixel
Xpix7    VDD VSS PD7  PS7  PL7  NL7  FP8  FP7  DIR7   sokbias_pixel
Xpix8    VDD VSS PD8  PS8  PL8  NL8  FP9  FP8  DIR8   sokbias_pixel
Xpix9    VDD VSS PD9  PS9  PL9  NL9  FP10 FP9  DIR9   sokbias_pixel
Xpix10   VDD VSS PD10 PS10 PL10 NL10 FP11 FP10 DIR10  sokbias_pixel
Xpix11   VDD VSS PD11 PS11 PL11 NL11 FP12 FP11 DIR11  sokbias_pixel
Xpix12   VDD VSS PD12 PS12 PL12 NL12 FP13 FP12 DIR12  sokbias_pixel
Xpix13   VDD VSS PD13 PS13 PL13 NL13 FP14 FP13 DIR13  sokbias_pixel
Xpix14   VDD VSS PD14 PS14 PL14 NL14 FP15 FP14 DIR14  sokbias_pixel
Xpix15   VDD VSS PD15 PS15 PL15 NL15 FP16 FP15 DIR15  sokbias_pixel
Xpix16   VDD VSS PD16 PS16 PL16 NL16 VDD  FP16 DIR16  sokbias_pixel

* FP0 input of a left neighbour that the row does not have: a copy of the
* pixel's FPN starved inverter and its first restoring stage, loaded as
* FPNBI is, so that FP0 sees the same gate load and the same Miller kick
* from a swinging drain as every other F'. A plain dummy gate (no drain
* swing) shifted FP0's edge so far that DIR0 pulsed for 21 to 57 ns on a
* global light-off at nominal.
XdumIP   FPD0B  FP0   VDD    VDD  sg13_lv_pmos w=0.6u  l=1u  ng=1 m=1
XdumIN   FPD0B  FP0   FPD0S  VSS  sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
XdumIS   FPD0S  NL0   VSS    VSS  sg13_lv_nmos w=0.6u  l=15u ng=1 m=1
XdumAP   FPD0I  FPD0B VDD    VDD  sg13_lv_pmos w=0.3u  l=1u  ng=1 m=1
XdumAN   FPD0I  FPD0B VSS    VSS  sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
* the second restoring stage and the dummy gate that FPNBI drives, as gates only
XdumBP   VDD    FPD0I VDD    VDD  sg13_lv_pmos w=0.3u  l=2u  ng=1 m=2
XdumBN   VSS    FPD0I VSS    VSS  sg13_lv_nmos w=0.15u l=2u  ng=1 m=2

* ------------------------------------------------------------------------------
* Injectors
* ------------------------------------------------------------------------------

Xinj0    VDD VSS VBPI INJ0  PD0   sokbias_inject
Xinj1    VDD VSS VBPI INJ1  PD1   sokbias_inject
Xinj2    VDD VSS VBPI INJ2  PD2   sokbias_inject
Xinj3    VDD VSS VBPI INJ3  PD3   sokbias_inject
Xinj4    VDD VSS VBPI INJ4  PD4   sokbias_inject
Xinj5    VDD VSS VBPI INJ5  PD5   sokbias_inject
Xinj6    VDD VSS VBPI INJ6  PD6   sokbias_inject
Xinj7    VDD VSS VBPI INJ7  PD7   sokbias_inject
Xinj8    VDD VSS VBPI INJ8  PD8   sokbias_inject
Xinj9    VDD VSS VBPI INJ9  PD9   sokbias_inject
Xinj10   VDD VSS VBPI INJ10 PD10  sokbias_inject
Xinj11   VDD VSS VBPI INJ11 PD11  sokbias_inject
Xinj12   VDD VSS VBPI INJ12 PD12  sokbias_inject
Xinj13   VDD VSS VBPI INJ13 PD13  sokbias_inject
Xinj14   VDD VSS VBPI INJ14 PD14  sokbias_inject
Xinj15   VDD VSS VBPI INJ15 PD15  sokbias_inject
Xinj16   VDD VSS VBPI INJ16 PD16  sokbias_inject

.ends sokbias_row
