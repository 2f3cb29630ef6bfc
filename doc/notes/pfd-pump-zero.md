# PFD and pumps rested with fb late

The pump testbench (benches/pump.sp) holds vi and vp on voltage sources and integrates their current over one reference cycle, with fb 30 ps early and 30 ps late against ref_pfd. The zero is the skew at which the net charge crosses zero. With the first PFD, scratch decks of the same circuit at tt (vi at vmid, icp_i = 3, boost on, not kept in the project) put the integral pump's zero at 21 ps, fb late. The loop's sensor deck, with vi floating on C_I, had read 43 ps.

The static currents were not the main cause. A DC run at tt with the switches held gave 24.6 uA up against 24.9 uA dn at vmid, a 1.1% mismatch. The transient showed two larger effects. The up and upb drivers carried the two pumps' 4 um PMOS switch gates and ran about 30 ps behind the dn drivers. Both switches of each pair were also off around the crossing of their complementary gates, because the PMOS switches conduct only below about 0.7 V and the NMOS switches only above about 1.5 V. node_dn fell by 0.19 V and node_up rose by 0.11 V at every edge, and that charge went into vi when the pair closed again. Split into the turn-on, overlap and turn-off parts of the pulse, the charge into vi was 0.1, -1.6 and +1.8 fC, so the zero was the small difference of two terms worth about 65 ps each.

We replaced the PFD's output drivers. Each switch pair is now driven from a cross-coupled NOR latch, so that the switch that turns on always closes before its partner opens, and the current source's drain never floats. The dn pair uses the same latch with one more inverter, so that dn and dnb never go low together. The two halves of each latch are identical, so the pulse width a pump sees no longer depends on the switch thresholds. With the latch and buffers sized so that the second switch of a pair moves well inside the reset overlap, the zero at tt moved to -4.7 ps with boost and -44 ps without it.

The remaining offset was a fixed charge of about 0.27 fC toward up that did not scale with the pump current. Swapping the up switches of cp_int for 1 um regular PMOS devices moved the boost-off zero from -44 to -2.5 ps, so the channel charge of the 4 um low-threshold PMOS switches was the cause. Both pumps now use 1 um switches for up. The pulse stays proportional at small skews: at tt the charge steps by 0.106 and 0.108 fC from -5 to 0 and from 0 to +5 ps.

| Run | Zero, vmid, code 3, boost | Largest zero | Case | cp_prop zero | Overlap |
|---|---|---|---|---|---|
| `signoff sim signoff/siclo.toml pump --corner tt` | 1.8 ps | 34.7 ps | vmid + 0.25 V, code 0, no boost | -3.5 ps | 293 ps |
| `signoff sim signoff/siclo.toml pump --corner ss` | 3.9 ps | 70.8 ps | vmid + 0.25 V, code 7, boost | -3.3 ps | 435 ps |
| `signoff sim signoff/siclo.toml pump --corner ff` | 1.3 ps | 20.9 ps | vmid - 0.25 V, code 0, no boost | -3.2 ps | 211 ps |

The cases at vmid and at the bottom of the window with code 0 or 3 are within 10 ps at every corner. The top of the window is not. There dump sits below out (24 mV at tt, code 7 with the boost, 5 mV at code 0 without it), and every transfer of a current source between dump and out recharges node_up and node_dn, about 30 fF together, by that difference. The offset comes from the dump buffer, which must carry the static up and dn mismatch (33.7 against 34.8 uA at 1.33 V, code 7 with the boost) and has a systematic offset of a few mV. A wider buffer with longer loads lost its input stage's headroom at the top of the window and was dropped. A replica branch with an amplifier that sets the dn current at the output voltage, and a buffer with less systematic offset, are still needed.

The charges rest on a 50 ps maximum step. At tt, code 3 with the boost, the zero read -4.4, -5.2 and -4.8 ps at 5, 20 and 50 ps steps (scratch copies of the pump testbench). The first cycle after the operating point differs from the second by at most 0.003 fC.
