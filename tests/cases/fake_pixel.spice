* ------------------------------------------------------------------------------
* fake_pixel.spice   pixel stand-in with programmed delays
* ------------------------------------------------------------------------------
* Light rises through half swing at 1.005 us and falls at 6.005 us. R falls
* through VDD/2 exactly rise after light-on, F rises exactly fall after
* light-off, both on straight 20 ns ramps.

.subckt fake_pixel vdd rise=1u fall=1u
Vr  r  0  pwl(0 1.2  {1.005u+rise-10n} 1.2  {1.005u+rise+10n} 0  9u 0  9.02u 1.2  14u 1.2)
Vf  f  0  pwl(0 1.2  1.05u 1.2  1.07u 0  {6.005u+fall-10n} 0  {6.005u+fall+10n} 1.2  14u 1.2)
.ends

.subckt swapped_pixel vdd rise=1u fall=1u
Vr  r  0  pwl(0 1.2  {1.005u+rise-10n} 1.2  {1.005u+rise+10n} 0  9u 0  9.02u 1.2  14u 1.2)
Vf  f  0  pwl(0 0  1.05u 0  1.07u 1.2  {6.005u+fall-10n} 1.2  {6.005u+fall+10n} 0  14u 0)
.ends

.subckt stuck_pixel vdd rise=1u fall=1u
Vr  r  0  1.2
Vf  f  0  pwl(0 1.2  1.05u 1.2  1.07u 0  {6.005u+fall-10n} 0  {6.005u+fall+10n} 1.2  14u 1.2)
.ends

.subckt fake_row vdd
Xpix0  vdd  fake_pixel  rise=1.5u  fall=0.8u
Xpix1  vdd  fake_pixel  rise=0.7u  fall=1.2u
Xpix2  vdd  fake_pixel  rise=2.0u  fall=3.0u
.ends
