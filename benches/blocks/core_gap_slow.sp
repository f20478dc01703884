* core gap run at slow, nominal code; set ibias for other codes, vsigdc 0 for no analog source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
* ibias: the DAC's output at code 36 at this corner's supply and temperature (bias and
* DAC deck of the corner-closing runs, commit ff9cafe)
.param supply=1.71 ibias=9.42u vsigdc={supply/2} rsv=1k
.include core_gap.inc
