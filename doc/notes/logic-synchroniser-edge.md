# Synchroniser: fb's edge on the sampling edge

In lock fb's edge sits within a nanosecond of the rising reference edge, and the first synchroniser flop sampled the Gray count on that edge. A sample taken on fb's edge resolves to the old count or to the new one. The Gray code keeps the error to one count, but each window then reads 31, 32 or 33 at random. Fallback lock needs two successive exact windows, so it waited for three samples in a row that resolved the same way, and the 400-cycle timeout stepped the band toward whichever side the last wrong window happened to show.

The first flop now samples on the falling reference edge, half a period from fb's edge in lock. The second flop and the rest of the logic stay on the rising edge. The path from the first flop to the second is therefore a half-cycle path of 10 ns, and so is the time that a metastable first flop has to resolve. The flow's timing constraints must treat it as such.

The bench's harness places a cycle's fb edges in one of three ways. Normally they all fall between the falling edge and the next rising edge. In mode "reference" the first edge rises on the rising reference edge, and in mode "sampling" on the falling one, 10 ps before or after the edge as the plant draws with p = 0.5 from the case's seed. Cold starts at every ratio with seeds 1 to 12 (`python3 benches/logic.py --fb-edge MODE --seeds 12`, commit bb3ea82, the earlier RTL taken from commit d3dd594 into a copy of the tree) gave these failing runs out of 36:

| First flop samples on | fb on the rising edge | fb on the falling edge | fb clear of both |
|---|---|---|---|
| rising edge (earlier RTL) | 11 | 0 | 0 |
| falling edge (now) | 0 | 11 | 0 |

The failures are the same seeds in both cells (2, 7, 9 and 12). Seed 2 at N = 16 timed out in fallback lock on band 3 and stepped to band 2, the wrong way, reaching injected lock at cycle 900. At N = 12 and 14 the same seed never reached injected lock within 1000 cycles. The others reached injected lock at cycle 784 or 964, over the 768-cycle limit.

The bench's cases fb_on_reference_edge_n12, _n14 and _n16 place fb where it sits in lock, with seeds 1 to 6, and each must lock on a near band within 768 cycles. They fail on the earlier RTL (seed 2 at every ratio).

With fb held on the falling edge every cycle, the RTL of bb3ea82 failed exactly as the earlier one did with fb on the rising edge, because its exact-count tests of fallback and injected lock could not tell a one-count sampling error from a slip. The count rules now take one count of slack (design note on the count rules and the sampled count), and the bench's cases fb_on_sampling_edge_n12, _n14 and _n16 must pass with fb on the sampling edge, seeds 1 to 12.

With that slack the mutation that moves the first flop back to the rising edge no longer fails any case at commit cc1def2. We keep the first flop on the falling edge because it keeps the count exact in lock. A sampling error of one count would otherwise take half of the lock sum's two counts, and a single count of real slip would then read as a loss of lock. The bench's plant never slips in lock, so no case shows this.
