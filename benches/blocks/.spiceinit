* ngspice start-up file for the block benches: the same behaviour flags as the sign-off runs
set ngbehavior=hsa
set num_threads=1
