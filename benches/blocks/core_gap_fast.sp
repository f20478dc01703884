* core gap run at fast, nominal code; set ibias for other codes, vsigdc 0 for no analog source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param supply=1.89 ibias=12.16u vsigdc={supply/2} rsv=1k
.include core_gap.inc
