* core gap run at tt, nominal code; set ibias for other codes, vsigdc 0 for no analog source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* ibias: the DAC's output at code 36 at this corner's supply and temperature (bias and
* DAC deck of the corner-closing runs, commit ff9cafe)
.param supply=1.8 ibias=14.07u vsigdc={supply/2} rsv=1k
.include core_gap.inc
