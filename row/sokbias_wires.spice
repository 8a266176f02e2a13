* ------------------------------------------------------------------------------
* sokbias_wires.spice   estimated wire loads of the row
* ------------------------------------------------------------------------------
* Basis: pixel pitch 40 um with the master beside pixel 0, so leg N runs
* 40 um * N + 30 um along the row. The 51 legs run as a dense Metal2 bus at
* 0.15 fF/um, side coupling included. The reference sits beside the master,
* the test mirror 200 um away at the pad. Capacitance only, because every
* net here carries nanoamperes and its resistance adds no delay that counts.

.subckt sokbias_wires VSS IIN VBP VBPC VBPI
+ PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 PS16
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 PL16
+ NL0 NL1 NL2 NL3 NL4 NL5 NL6 NL7 NL8 NL9 NL10 NL11 NL12 NL13 NL14 NL15 NL16
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15 FP16
.param cwire=0.15f pitch=40u

* bias lines
Ciin     IIN   VSS  {cwire*30u}
Cvbp     VBP   VSS  {cwire*200u}
Cvbpc    VBPC  VSS  {cwire*200u}
Cvbpi    VBPI  VSS  {cwire*(17*pitch+30u)}

* PS legs
Cps0     PS0    VSS  {cwire*(0*pitch+30u)}
Cps1     PS1    VSS  {cwire*(1*pitch+30u)}
Cps2     PS2    VSS  {cwire*(2*pitch+30u)}
Cps3     PS3    VSS  {cwire*(3*pitch+30u)}
Cps4     PS4    VSS  {cwire*(4*pitch+30u)}
Cps5     PS5    VSS  {cwire*(5*pitch+30u)}
Cps6     PS6    VSS  {cwire*(6*pitch+30u)}
Cps7     PS7    VSS  {cwire*(7*pitch+30u)}
Cps8     PS8    VSS  {cwire*(8*pitch+30u)}
Cps9     PS9    VSS  {cwire*(9*pitch+30u)}
Cps10    PS10   VSS  {cwire*(10*pitch+30u)}
Cps11    PS11   VSS  {cwire*(11*pitch+30u)}
Cps12    PS12   VSS  {cwire*(12*pitch+30u)}
Cps13    PS13   VSS  {cwire*(13*pitch+30u)}
Cps14    PS14   VSS  {cwire*(14*pitch+30u)}
Cps15    PS15   VSS  {cwire*(15*pitch+30u)}
Cps16    PS16   VSS  {cwire*(16*pitch+30u)}

* PL legs
Cpl0     PL0    VSS  {cwire*(0*pitch+30u)}
Cpl1     PL1    VSS  {cwire*(1*pitch+30u)}
Cpl2     PL2    VSS  {cwire*(2*pitch+30u)}
Cpl3     PL3    VSS  {cwire*(3*pitch+30u)}
Cpl4     PL4    VSS  {cwire*(4*pitch+30u)}
Cpl5     PL5    VSS  {cwire*(5*pitch+30u)}
Cpl6     PL6    VSS  {cwire*(6*pitch+30u)}
Cpl7     PL7    VSS  {cwire*(7*pitch+30u)}
Cpl8     PL8    VSS  {cwire*(8*pitch+30u)}
Cpl9     PL9    VSS  {cwire*(9*pitch+30u)}
Cpl10    PL10   VSS  {cwire*(10*pitch+30u)}
Cpl11    PL11   VSS  {cwire*(11*pitch+30u)}
Cpl12    PL12   VSS  {cwire*(12*pitch+30u)}
Cpl13    PL13   VSS  {cwire*(13*pitch+30u)}
Cpl14    PL14   VSS  {cwire*(14*pitch+30u)}
Cpl15    PL15   VSS  {cwire*(15*pitch+30u)}
Cpl16    PL16   VSS  {cwire*(16*pitch+30u)}

* NL legs
Cnl0     NL0    VSS  {cwire*(0*pitch+30u)}
Cnl1     NL1    VSS  {cwire*(1*pitch+30u)}
Cnl2     NL2    VSS  {cwire*(2*pitch+30u)}
Cnl3     NL3    VSS  {cwire*(3*pitch+30u)}
Cnl4     NL4    VSS  {cwire*(4*pitch+30u)}
Cnl5     NL5    VSS  {cwire*(5*pitch+30u)}
Cnl6     NL6    VSS  {cwire*(6*pitch+30u)}
Cnl7     NL7    VSS  {cwire*(7*pitch+30u)}
Cnl8     NL8    VSS  {cwire*(8*pitch+30u)}
Cnl9     NL9    VSS  {cwire*(9*pitch+30u)}
Cnl10    NL10   VSS  {cwire*(10*pitch+30u)}
Cnl11    NL11   VSS  {cwire*(11*pitch+30u)}
Cnl12    NL12   VSS  {cwire*(12*pitch+30u)}
Cnl13    NL13   VSS  {cwire*(13*pitch+30u)}
Cnl14    NL14   VSS  {cwire*(14*pitch+30u)}
Cnl15    NL15   VSS  {cwire*(15*pitch+30u)}
Cnl16    NL16   VSS  {cwire*(16*pitch+30u)}

* F' to the left neighbour, one pitch each
Cfp0     FP0    VSS  {cwire*pitch}
Cfp1     FP1    VSS  {cwire*pitch}
Cfp2     FP2    VSS  {cwire*pitch}
Cfp3     FP3    VSS  {cwire*pitch}
Cfp4     FP4    VSS  {cwire*pitch}
Cfp5     FP5    VSS  {cwire*pitch}
Cfp6     FP6    VSS  {cwire*pitch}
Cfp7     FP7    VSS  {cwire*pitch}
Cfp8     FP8    VSS  {cwire*pitch}
Cfp9     FP9    VSS  {cwire*pitch}
Cfp10    FP10   VSS  {cwire*pitch}
Cfp11    FP11   VSS  {cwire*pitch}
Cfp12    FP12   VSS  {cwire*pitch}
Cfp13    FP13   VSS  {cwire*pitch}
Cfp14    FP14   VSS  {cwire*pitch}
Cfp15    FP15   VSS  {cwire*pitch}
Cfp16    FP16   VSS  {cwire*pitch}

.ends sokbias_wires
