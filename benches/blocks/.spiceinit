* ngspice start-up file for the block benches: the same behaviour flags as the sign-off runs
set ngbehavior=hsa
set num_threads=1
* the kit's combined models, found through $PDK_ROOT
setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined )
