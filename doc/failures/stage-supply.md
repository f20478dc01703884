# Stage share of f0 over the supply

The second cut's stage is a folded cascode. The NMOS input pair's drains are cascoded (Mcx, Mcy) with a gate that sits a PMOS follower's VSG above the input common mode (Mcmp, Mcmn, each in its own well), so the pair's VDS follows neither the supply nor the common mode. The PMOS loads are current sources whose gate comes from a diode cascoded the same way (Mpd, Mpdc), the y side folds straight into out through Mfoldy, and the x side reaches out through an NMOS mirror cascoded on both sides. The cascode gates are generated from a fixed VSD below vdd (pcas) and a fixed VDS above vss (ncas). The core's bias diode sits at the tails' VDS through a replica device (Mrep) whose gate is the filtered DC of vi.

We measured the stages' share with the core alone, the bias current held at 12.16 uA by a bench source, 27 C, the 1 kOhm source and the -90 degree point of v2 (a copy of the core gap bench with an AC sweep, one ngspice run a point, not in CI). Figures are the change of f0 from its value at 1.8 V and at a 0.9 V input common mode.

| Commit | Corner | 1.71 V | 1.89 V | cm 0.85 V | cm 0.95 V |
|---|---|---|---|---|---|
| 022f596 | tt | -0.52% | +0.39% | -0.39% | +0.15% |
| 24a1720 | tt | -0.33% | +0.21% | -0.10% | +0.06% |
| 24a1720 | ss | -0.41% | +0.24% | -0.09% | +0.00% |
| 24a1720 | ff | -0.27% | +0.20% | -0.08% | +0.07% |
| fcd7ae1 | tt | -0.30% | +0.20% | -0.10% | +0.07% |
| fcd7ae1 | ss | -0.37% | +0.26% | -0.07% | +0.05% |
| fcd7ae1 | ff | -0.26% | +0.19% | -0.09% | +0.08% |
| 4411548 | tt | -0.30% | +0.20% | -0.11% | +0.08% |
| 4411548 | ss | -0.38% | +0.26% | -0.08% | +0.05% |
| 4411548 | ff | -0.26% | +0.19% | -0.10% | +0.08% |

The first cut moved 3.8% over the supply at tt. The common-mode term now meets its +-0.2% at every corner. The supply term meets +-0.3% at tt and fast and misses at slow, where 1.71 V takes f0 0.37% down.

## Attempts

1. Folded cascode with cascoded source diode and rail-referenced cascode gates (022f596). Stage Gm still rose 0.6 to 0.9% over the supply, because the input pair's drains followed vdd (its gm moves about 5%/V of VDS at a fixed current) and the fold cascode's gm, against the loads' output conductance, moved with its own VSD. A replica device under the core's diode took the common-mode term from 1.4% to 0.3% at the stage.
2. Input-pair cascodes with their gate above the input common mode, long Mpbn and Mbias (543772e, 24a1720). In the whole circuit this bias had two latched operating points, one through the replica's gate on v2 and one through Mpbnc gated from the stage's own inn (ac at tt 1.8 V and slow 1.89 V gave no -90 degree point). Both loops were broken: the replica now filters vi, and ncas comes from the pcas branch, so every bias node starts from nbias alone.
3. Input transmission gate leaning on its PMOS (Mvin_p W 40 um, Mvin_n W 4 um, fcd7ae1), because the NMOS's gate sits at vdd and its resistance moved the input network's share of the -90 degree point by about 0.12%. Slow went from -0.43% to -0.37% at 1.71 V.

What is left at slow is mostly the fold cascode's gm at the low end of the supply, where its VSD margin is about 0.1 V. Moving the loads' VSD (Mbp W 0.9 to 1.35 um) moved the figure by less than 0.05% at slow.

The whole circuit on commit 4411548, with the reference and DAC as they stand on this branch, moved -0.92% and +0.69% at tt (`signoff sim signoff/biquad.toml ac --corner tt --samples 0 --at vdd=1.71,1.8,1.89`), -1.27% and +0.99% at slow and -1.64% and +0.82% at fast. The reference's iref alone moves -0.66% and +0.49% at tt.
