# Model bench: gains read before the V-to-I had settled

The model bench read K_V from one transient that stepped vi, vp and the band from segment to segment, 15 ns each, and measured the last 7 ns of every segment. After a jump of vi across the window or a change of band the ring had not settled by then. At tt the frequency was still 300 to 1000 ppm from its final value 20 ns after a 0.5 V step, a slow tail that comes from the V-to-I rather than from vbp's own pole. At ss the gain at the window's bottom read so high that the bandwidth came out 4.5 MHz where 40 ns segments gave 1.4 MHz, and the phase margin moved from 55.8 to 60 degrees.

Every gain point is now a transient of its own that starts from its own operating point (vi, vp and band set as DC values, then .op and the ring's initial condition). Nothing is stepped, so vbp and the V-to-I's filtered gates start where the loop would hold them. Each run lasts 14 ns and is read over its last 8 ns. The three points at one end of the window start with nearly the same offset from their final frequency (about +900 ppm at 2 ns at ss, falling to +100 ppm by 10 ns), and a gain is the difference of two of them, so what is left of the start cancels to well under 1 % of K_V. The bench prints the largest change of frequency and of vbp's mean between the two halves of the read window as a note.

A scratch run of band 4 at ss with 24 ns runs (working tree on top of f1286b5) read 379 and 294 MHz/V on vi and 383 and 293 MHz/V on vp at the window's ends, and the two halves of the last 8 ns differed by 16 ppm.

With every point settled the worst bandwidth at ss is 2.290 MHz (N 12, low end of the window) and the worst phase margin 68.9 degrees, where the stepped transient had read 5.6 MHz. Run: `signoff sim signoff/siclo.toml model --corner ss --out build/model-ss`, working tree on top of 0958ea1.
