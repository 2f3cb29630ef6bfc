# vtoi: K_V on vp did not follow the ring current

This change was withdrawn and is not in the tree. The loop bench of the time read 16.0 ps at tt and 30.5 ps at ss with it, figures that we now know were the undershoot while the start error was removed rather than a settled error, so it could not be judged and was held back. The figures below are those of the withdrawn candidate. The tree's V-to-I still has the fixed-tail vp pair and no tail-gate filter (CI run of commit f26f47e: fallback bandwidth 3.47, 5.60 and 4.76 MHz, jitter estimates 22.6, 34.1 and 20.0 ps injected and 47.6, 64.8 and 38.1 ps fallback at tt, ss and ff).

The V-to-I set the gm of both inputs with a poly degeneration resistor, so gm stayed fixed while I_v moved by about ±40% across the window. K_V on vp, as a fraction of f_out, was therefore highest at the bottom of the window. In the last runs before this change, the ring bench read 0.687 and 0.420 f_out per volt at the low and high ends at tt, and 0.966 and 0.507 at ff. The model's fallback bandwidth reached 3.47, 5.20 and 3.93 MHz at tt, ss and ff, against 3.0 MHz.

The vp input is now an undegenerated lvt pair in weak inversion. Its tail is a copy of I_v, taken by a small PMOS on vbp (0.097 of the vbp diode) and an NMOS mirror. In weak inversion the pair's gm is proportional to its tail current, so the relative change of I_v per volt of vp no longer depends on where vi sits. The copy closes a positive loop of gain about 0.05 through vbp, which is harmless. A fixed sink of about 41 uA on the filtered tail gate replaces the share of I_0 that the old vp pair carried, so the band plan and the vi gain stay as they were.

We met two problems on the way:

- With 2 um long input devices the vp node carried about 1 pF more gate capacitance, and the phase margin at ff fell to 56.7 degrees. The inputs are back at 40/0.5 um.
- With 4 um long devices in the tail copy, the tail took several nanoseconds to follow a step of vi. The model's gain runs step vi across the whole window just before each vp step, so K_V on vp read 439 MHz/V at the low end and 297 at the high end at ff, while the ring bench read 370 and 448 for the same circuit. The copy is now 2.5/1 um.

## Results

| Corner | K_V on vp, ring bench, low / high end (f_out per volt) | Model bandwidth, worst (MHz) | Model phase margin, worst (deg) |
|---|---|---|---|
| tt | 0.414 / 0.355 | 2.067 | 59.3 |
| ss | 0.304 / 0.264 | 4.514 | 60.0 |
| ff | 0.556 / 0.451 | 2.770 | 58.9 |

Gain in weak inversion goes as 1/T, so K_V on vp is about 1.7 times higher at ff (-40 C) than at ss (105 C). The gain was placed so that both corners fall inside the bandwidth limits.

At ss the model bench still reads 4.514 MHz at N 16, band 4, low end, with K_V on vp of 698 MHz/V. That figure is a settling error of vbp, not a gain. At ss and low current vbp settles with a time constant of about 3 ns, and the model measures 8 ns after a 0.5 V step of vi. The same model with 40 ns segments in a private copy gives 216 MHz/V there, and bandwidths of 1.335 to 1.428 MHz with a phase margin of 55.8 degrees at ss. The ring bench, which waits 24 ns after its large steps, gives 216 MHz/V.

Runs on the working tree on top of f26f47e: `signoff sim signoff/siclo.toml ring --corner CORNER` (tt, ss, ff) and `signoff sim signoff/siclo.toml model --corner CORNER` (tt, ss, ff). The 40 ns run used a private copy of the model bench with SEGMENT = 40e-9, at ss.

## Status
The change is not in the tree. With it the loop bench read lock_error_ps 16.01 at tt and 30.54 at ss against 25 (`signoff sim signoff/siclo.toml loop --corner CORNER`, working tree on top of f26f47e), so circuits/vtoi.spice stays as committed. The change is kept below as a patch against circuits/vtoi.spice of commit df69f67, with the bias filter of the design note on V-to-I bias noise.

## Candidate

```diff
diff --git a/circuits/vtoi.spice b/circuits/vtoi.spice
index 5c0e708..4f776b1 100644
--- a/circuits/vtoi.spice
+++ b/circuits/vtoi.spice
@@ -5,20 +5,32 @@
 * the tails' drains sit. The tails then keep their current while vmid follows the supply.
 xndiode tailref ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ takes the 10 uA from bias, L = 4 um as the tails
 xnfollow ibn vmid tailref vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ input density, so tailref follows sia as vmid moves
-xntailia sia ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 4.5 times xndiode, 45 uA, long so that I_0 holds while vmid follows the supply
-xntailib sib ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
-xntailpa spa ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
-xntailpb spb ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
+
+* TAIL GATE FILTER
+* The bias core's noise is mirrored up about 200 times into the ring, so the tail gates are
+* filtered near 4 kHz. The 40 us time constant adds to the start-up time of the bias.
+xrfilter ibn tailgate vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ about 2 MOhm
+xcfilter tailgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, with about 9 pF of tail gates
+xntailia sia tailgate vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 4.5 times xndiode, 45 uA, long so that I_0 holds while vmid follows the supply
+xntailib sib tailgate vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
 
 * VI INPUT
 xnini vbp vi sia vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt and wide, so its tail stays saturated at the window bottom at ss
 xnrefi dump vmid sib vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
 xrdegi sia sib vss sky130_fd_pr__res_high_po w=0.69 l=15 $ 7.2 kOhm, sets gm to about 1.0 I_0 per volt at 27 C
 
+* FIXED SHARE
+xnfixed fixed tailgate vss vss sky130_fd_pr__nfet_01v8 w=130 l=4 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ 41 uA, the share of I_0 outside the two pairs
+xnfixedcasc vbp vmid fixed vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ holds the sink's drain where the tails' drains sit
+
 * VP INPUT
-xninp vbp vp spa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
-xnrefp dump vmid spb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
-xrdegp spa spb vss sky130_fd_pr__res_high_po w=0.69 l=15 $ as xrdegi, equal gm on both inputs
+* The vp pair's tail is a copy of I_v, so its gm, and K_V on vp, stay a fixed fraction of the
+* ring current wherever vi sits. The copy closes a positive loop of gain about 0.05 through vbp.
+xpcopy ptail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.55 l=0.5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ 0.097 of xpdiode, about 9 uA
+xnptaildiode ptail ptail vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ short, so the tail settles within a nanosecond when vi steps
+xnptail spair ptail vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xnptaildiode
+xninp vbp vp spair vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, so gm follows the tail current, gate area kept off the vp filter
+xnrefp dump vmid spair vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xninp
 
 * OUTPUT
 xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 of a ring unit, same L
@@ -29,6 +41,7 @@ cvbp vbp vss 20f $ wire estimate, vbp runs to the ring
 ctailref tailref vss 1f $ wire estimate
 csia sia vss 1f $ wire estimate
 csib sib vss 1f $ wire estimate
-cspa spa vss 1f $ wire estimate
-cspb spb vss 1f $ wire estimate
+cspair spair vss 1f $ wire estimate
+cptail ptail vss 1f $ wire estimate
+cfixed fixed vss 1f $ wire estimate
 .ends
```
