* core gap run at tt, nominal code; set ibias for other codes, vsigdc 0 for no analog source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ibias=12.16u vsigdc={supply/2} rsv=1k
.include core_gap.inc
