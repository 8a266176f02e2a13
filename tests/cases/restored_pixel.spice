* ------------------------------------------------------------------------------
* restored_pixel.spice   pixel stand-ins with a restored F edge
* ------------------------------------------------------------------------------
* R and F as in fake_pixel.spice. Light rises through half swing at 1.005 us
* and falls at 6.005 us. FBR rises after F falls and falls through VDD/2
* exactly logic after light-off, on a straight 20 ns ramp.

.subckt restored_pixel vdd rise=1u fall=1u logic=1u
Vr    r    0  pwl(0 1.2  {1.005u+rise-10n} 1.2  {1.005u+rise+10n} 0  9u 0  9.02u 1.2  14u 1.2)
Vf    f    0  pwl(0 1.2  1.05u 1.2  1.07u 0  {6.005u+fall-10n} 0  {6.005u+fall+10n} 1.2  14u 1.2)
Vfbr  fbr  0  pwl(0 0  1.10u 0  1.12u 1.2  {6.005u+logic-10n} 1.2  {6.005u+logic+10n} 0  14u 0)
.ends

* FBR rises again at 9.5 us and falls a second time at 11 us, before any
* further light, so only its first fall may be timed.
.subckt restored_twice_pixel vdd rise=1u fall=1u logic=1u
Vr    r    0  pwl(0 1.2  {1.005u+rise-10n} 1.2  {1.005u+rise+10n} 0  9u 0  9.02u 1.2  14u 1.2)
Vf    f    0  pwl(0 1.2  1.05u 1.2  1.07u 0  {6.005u+fall-10n} 0  {6.005u+fall+10n} 1.2  14u 1.2)
Vfbr  fbr  0  pwl(0 0  1.10u 0  1.12u 1.2  {6.005u+logic-10n} 1.2  {6.005u+logic+10n} 0
+                 9.49u 0  9.51u 1.2  10.99u 1.2  11.01u 0  14u 0)
.ends

* FBR with the polarity of F, so it is low at light-off
.subckt restored_low_pixel vdd rise=1u fall=1u logic=1u
Vr    r    0  pwl(0 1.2  {1.005u+rise-10n} 1.2  {1.005u+rise+10n} 0  9u 0  9.02u 1.2  14u 1.2)
Vf    f    0  pwl(0 1.2  1.05u 1.2  1.07u 0  {6.005u+fall-10n} 0  {6.005u+fall+10n} 1.2  14u 1.2)
Vfbr  fbr  0  pwl(0 1.2  1.10u 1.2  1.12u 0  {6.005u+logic-10n} 0  {6.005u+logic+10n} 1.2  14u 1.2)
.ends

.subckt restored_row vdd
Xpix0  vdd  restored_pixel        rise=1.5u  fall=0.8u  logic=0.95u
Xpix1  vdd  restored_twice_pixel  rise=0.7u  fall=1.2u  logic=1.26u
Xpix2  vdd  restored_pixel        rise=2.0u  fall=3.0u  logic=3.4u
.ends
