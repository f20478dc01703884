# Counter co-simulation runs once a session

The first osc bench was one deck: an operating point for the bias current, the test-mode transient with freq_counter under d_cosim, then an AC run for f0. ngspice printed "This VVP simulation has already run and can not be reused" and the counter's instance came up with no ports (input counts 4/0), so the count was never read.

Cause: Icarus under d_cosim (ivlng) starts once per ngspice session, and the first analysis uses it up, even an operating point.

Fix: osc and trim became Tcl command benches (benches/osc.tcl, benches/trim.tcl on benches/tester.tcl) that run the AC deck and the counting deck as separate ngspice sessions. The counting deck (benches/testmode.inc) runs the transient alone and takes the bias current from its first time point.
