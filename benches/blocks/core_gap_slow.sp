* core gap run at slow, nominal code; set ibias for other codes, vsigdc 0 for no analog source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.71 ibias=12.16u vsigdc={supply/2} rsv=1k
.include core_gap.inc
