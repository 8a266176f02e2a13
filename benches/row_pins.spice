* ------------------------------------------------------------------------------
* row_pins.spice   supply, trim and DSET pins of the row benches
* ------------------------------------------------------------------------------
* Each bench includes this file, its test pins (INJ_EN, INJ0 to INJ16),
* row_pads.spice and row_loads.spice, in that order. It sets the light of pixel N on node
* lightN, in units of the lit level, and the parameter dset. Light currents
* are the bench model of the photodiode, not part of the row. The settling
* bench also ramps the supply (ramp) and moves DSET to dset_to at t_dset and
* back at t_back.

.include row/sokbias_row.spice

.param dset=0 dset_to={dset} t_dset=1 t_back=2 ramp=1n
.param dset1={floor(dset/2)} dset0={dset-2*floor(dset/2)}
.param dset1_to={floor(dset_to/2)} dset0_to={dset_to-2*floor(dset_to/2)}
.param lit=100n dark=0.5n cpd=50f vpin=0.5 cpad=0.5p vlow=1m

* Maximum time step of the row transient. The stand-in runs of the rows whose
* sign-off run stops ("sokbias open rows", section 2; make standin) set it
* to 5n.
.param tmax=20n
.csparam tmax={tmax}

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

Vdd      vdd      0        pwl(0 {ramp > 1n ? 0 : vdd} {ramp} {vdd})

* trim code 1000, every pin at its level from t = 0
* A low pin sits at 1 mV, as a real driver does. A gate held at exactly
* 0 V behind 1 kOhm stalled the time step in the gate current of the kit's
* MOS model.
Vtrim3   trim3_s  0        {vdd}
Vtrim0   trim0_s  0        {vlow}
Rtrim3   trim3_s  trim3    1k
Rtrim2   trim0_s  trim2    1k
Rtrim1   trim0_s  trim1    1k
Rtrim0   trim0_s  trim0    1k

Vdset1   dset1_s  0        pwl(0 {vlow+(vdd-vlow)*dset1}    {t_dset} {vlow+(vdd-vlow)*dset1}
+                           {t_dset+1n} {vlow+(vdd-vlow)*dset1_to} {t_back} {vlow+(vdd-vlow)*dset1_to}
+                           {t_back+1n} {vlow+(vdd-vlow)*dset1})
Vdset0   dset0_s  0        pwl(0 {vlow+(vdd-vlow)*dset0}    {t_dset} {vlow+(vdd-vlow)*dset0}
+                           {t_dset+1n} {vlow+(vdd-vlow)*dset0_to} {t_back} {vlow+(vdd-vlow)*dset0_to}
+                           {t_back+1n} {vlow+(vdd-vlow)*dset0})
Rdset1   dset1_s  dset1    1k
Rdset0   dset0_s  dset0    1k
