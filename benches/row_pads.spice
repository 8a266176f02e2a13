* ------------------------------------------------------------------------------
* row_pads.spice   pad and wire on the trim and DSET pins
* ------------------------------------------------------------------------------
Cpad_trim3  trim3  0  {cpad}
Cpad_trim2  trim2  0  {cpad}
Cpad_trim1  trim1  0  {cpad}
Cpad_trim0  trim0  0  {cpad}
Cpad_dset1  dset1  0  {cpad}
Cpad_dset0  dset0  0  {cpad}
