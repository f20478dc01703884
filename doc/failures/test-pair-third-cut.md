# Test pair with an amplitude loop, a two-stage delay path and steering

The third cut's test pair was built as a block list and run on the schematic core in a core test-mode deck (test_en at 0.5 us, vin at 0 V behind 1 kOhm, 30 fF on v2 for the follower, and 520 fF on v1, 490 fF on v2 and 68 fF between them standing in for the drawn core's wiring, which put the -90 degree point at tt, code 36 within 0.5% of the extracted core's). Two attempts were made. Neither reached its targets on the extracted core, and the core keeps the second cut's pair and its switched capacitor.

## First attempt

### What was built

- The pair (Ma on v2, Mb on vcm, quarter density as before) biased in both modes, with a tail 1.3 times the second cut's. One source resistor under the tail is shared by every copy of the tail current (the fold's source gate, the DC sink and the steal's bound), since copies with resistors of their own left 20 to 27 uA of DC pushed into v2 from the resistors' end resistance.
- Mb's drain through a copy of stage a's fold (Mloady and Mfoldy at their densities) and then through an output cascode steered between v2 and a dummy node, with gates of their own. The DC sink with its cascode was steered with it, and a class-AB follower of vcm held the dummy node.
- An amplitude loop: v2 against its own 0.1 us mean through a resistor-loaded gain stage, against a replica gain stage driven by a 5.4 mV step from a divider, a comparator integrating the difference on a MIM capacitor with a damping zero, and a steal into the pair's source node bounded at 15% of the tail, held for 0.5 us after en.

### What it gave

Settled swing and settled frequency against the -90 degree point at the vin pin, codes 20, 36 and 52 (last version):

| Corner | Swing (mVpp) | Settled against f0 |
|---|---|---|
| tt | 51, 47, 46 | -4.7, -3.7, -3.3% |
| slow | 108, 78, 63 | -12.2, -7.2, -5.3% |
| fast | decaying, 36, 122 | -2.7, -2.8, -3.8% |

The delay block run (the pair's current into v2 against stage a's and stage b's output currents, phase at 20 MHz) gave tau_t against tau1 + tau2 of -2.2, -3.7 and -3.9% at tt (codes 0, 36, 63), +8.5, +9.3 and +21.5% at slow and -3.9, -19.0 and -28.8% at fast: three PMOS devices in series do not all stay saturated from slow code 0 to fast code 63. The pair and its loop drew 184 uA at tt in both modes against 150 uA.

### Why it failed

1. The settled count sits 3.3 to 4.7% below the pin's -90 degree point at tt even at 22 to 34 mVpp, so compression is not the cause, and at tt the delays agree within 4%. The cause was not found. A test that drives v2 and vcm together measured 142 fF more on v2 in test mode than in normal mode (8% of C2, which would lower the count by about 4%), but that test also carries the pair's own source node and the capacitive current of Mb, so it does not separate the terms. A bench that holds vcm and reads v2's admittance in both modes, with the pair's delayed conductance taken out, is the next measurement.
2. At slow the loop could not bring the swing down (108 mVpp at code 20): the pair's excess there is larger than the 15% bound can take, and the reference's 5.4 mV step, taken off the supply, does not follow the detector's gain over temperature (the swing doubles from tt to slow at the same reference).
3. At fast the loop winds up on the 300 to 380 mVpp that the oscillation reaches during the hold and holds the steal at its bound for more than 2 us, so code 20 decays. A bound of a quarter of the tail stopped codes 20 and 36 altogether.
4. Three earlier versions latched v2 high: with vin at 0 V the stages' bias sits above vdd and v2 near 1.13 V in normal mode, and the fold's DC push (half the tail) held v2 high and v1 at 0 V when the pair was switched in at once; at fast the sink's cascode gate charged about 100 ns after the output cascode's, so the fold pushed v2 up for that time (a 1.8 pF reservoir on that gate cured it).
5. The core's layout script could not draw the new block: its stub search found no column for several of the test pair's pins within its 30 passes.

## Second attempt

The second attempt started by measuring where the 3.5% at tt came from (tt, code 36, with v2's admittance read in both modes with vcm held and the steal at its settled value):

| Term | What was seen | Share of the count |
|---|---|---|
| vcm is no AC ground | vcm (1.8 pF behind the 100 kOhm divider) carried 4.85% of v2 in phase, through Mb's gate from the pair's source node and through stage a's input in test mode, so stage a's Gm was 4.85% short | holding vcm ideal took the count from -3.73% to -1.51% |
| the tail gate follows nbias | tb moved 2.2% of v2, 45 degrees ahead, and in test mode the sink pushed it into v2 through its cascode (+58 fF apart from the pair's own delayed current) | about -1.45% |
| v1 to v2 coupling | the 68 fF between v1 and v2 (as extracted) lifts the -90 degree point at the pin by 0.88% through its feed-forward zero, while the oscillation sees it only as load | the count reads about 1.6 points low, at every code and corner tried; the architecture's account leaves this term out |
| stage a's input through the test-mode gates | vi moved 2.5% (tt) to 4.3% (slow) of v2, mostly in quadrature | 0.07 to 0.3 points |

The pair's own conductance was 355 uS with tau_t 0.32 ns (0.46 ns once tb was held still). The detector, its mean filter, the dummy-node follower and Ma's gate load v2 alike in both modes, and the steering devices add 4 and 11 fF when off.

The fixes were a 1 MHz filter on tb with a bypass in normal mode and through the hold (without the bypass v2 latched at every tt code), Mb's gate on its own filtered copy of vcm, two more 0.9 pF units on vcm, a switched 65 fF on v2 in normal mode standing in for the coupling, and a loop whose reference-side comparator gates both sit on the replica's high output, with three times the integrating current and a steal bound of 30% of the tail. On the schematic core (same deck) the settled count against the pin's -90 degree point and the swing were:

| Corner | Code 20 | Code 36 | Code 52 |
|---|---|---|---|
| tt | -0.91%, 43.7 mVpp | -0.07%, 43.0 mVpp | +0.35%, 44.3 mVpp |
| slow | -4.30%, 59.3 mVpp | -2.32%, 51.4 mVpp | -1.40%, 48.1 mVpp |
| fast | +0.57%, 36.1 mVpp | +0.67%, 39.5 mVpp | +0.70%, 47.5 mVpp |

At slow a small-swing offset of about -2.4% at code 20 was left, which is neither vcm, vi nor compression and was not found. The pair and loop drew 196 to 202 uA at tt. The steal bound (30% of the tail) is larger than fast code 20's excess (14% of the tail), so that case survives only because the loop releases the steal within 1 us.

The layout script could draw this block only once the vss ring stubs that its stub search could not place were left to the substrate, which the design does not do. On that extracted core the osc bench at slow, code 20 counted 15.7% below f0 at 133 mVpp and took 4.8 us to start (`signoff sim signoff/biquad.toml osc --corner slow` in a private tree, stopped before the other codes finished), so the attempt was not taken in.

## What the next attempt starts from

Hold vcm at signal rate (more decoupling, and Mb's gate on its own filtered node), keep the tail gate still in test mode, and shield v2 from v1 in the layout rather than balance the coupling with a switched capacitor. Take the loop's reference from a voltage that follows the detector's gain over temperature, and bound the steal as a share of the pair's excess rather than of its tail. Run each version on the extracted core early, since the slow corner moved far between the schematic deck and the drawn core.
