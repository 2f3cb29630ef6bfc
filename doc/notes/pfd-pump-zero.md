# PFD and pumps rested with fb late

The pump testbench (benches/pump.sp) holds vi and vp on voltage sources and integrates their current over one reference cycle, with fb 30 ps early and 30 ps late against ref_pfd. The zero is the skew at which the net charge crosses zero. With the first PFD, scratch decks of the same circuit at tt (vi at vmid, icp_i = 3, boost on, not kept in the project) put the integral pump's zero at 21 ps, fb late. The loop's sensor deck, with vi floating on C_I, had read 43 ps.

The static currents were not the main cause. A DC run at tt with the switches held gave 24.6 uA up against 24.9 uA dn at vmid, a 1.1% mismatch. The transient showed two larger effects. The up and upb drivers carried the two pumps' 4 um PMOS switch gates and ran about 30 ps behind the dn drivers. Both switches of each pair were also off around the crossing of their complementary gates, because the PMOS switches conduct only below about 0.7 V and the NMOS switches only above about 1.5 V. node_dn fell by 0.19 V and node_up rose by 0.11 V at every edge, and that charge went into vi when the pair closed again. Split into the turn-on, overlap and turn-off parts of the pulse, the charge into vi was 0.1, -1.6 and +1.8 fC, so the zero was the small difference of two terms worth about 65 ps each.

We replaced the PFD's output drivers. Each switch pair is now driven from a cross-coupled NOR latch, so that the switch that turns on always closes before its partner opens, and the current source's drain never floats. The dn pair uses the same latch with one more inverter, so that dn and dnb never go low together. The two halves of each latch are identical, so the pulse width a pump sees no longer depends on the switch thresholds. With the latch and buffers sized so that the second switch of a pair moves well inside the reset overlap, the zero at tt moved to -4.7 ps with boost and -44 ps without it.

The remaining offset was a fixed charge of about 0.27 fC toward up that did not scale with the pump current. Swapping the up switches of cp_int for 1 um regular PMOS devices moved the boost-off zero from -44 to -2.5 ps, so the channel charge of the 4 um low-threshold PMOS switches was the cause. Both pumps now use 1 um switches for up. The pulse stays proportional at small skews: at tt the charge steps by 0.106 and 0.108 fC from -5 to 0 and from 0 to +5 ps.

With that PFD, the top of the window was still off by up to 71 ps (ss, code 7 with the boost). There the one-stage dump buffer sat several mV below out, and the dn current was up to 8.6% above the up current. cp_int now sets its dn current with a replica branch at the output voltage and has a two-stage dump buffer, 1 um regular NMOS dn switches and half-width cascodes (see the notes on the dump buffer offset, on the dn current set at the output voltage, and on the dn switch charge and cascode junctions). The PFD was not changed. The pump testbench now gives the following figures (working tree on top of 0fe5a1a).

| Run | Zero, vmid, code 3, boost | Largest zero | Case | cp_prop zero | Overlap | Sensor offset |
|---|---|---|---|---|---|---|
| `signoff sim signoff/siclo.toml pump --corner tt` | -4.9 ps | 6.3 ps | vmid + 0.25 V, code 7, boost | -5.3 ps | 299 ps | 1.3 ps |
| `signoff sim signoff/siclo.toml pump --corner ss` | -4.3 ps | 7.0 ps | vmid - 0.25 V, code 0, no boost | -3.6 ps | 424 ps | 4.5 ps |
| `signoff sim signoff/siclo.toml pump --corner ff` | -4.3 ps | 4.5 ps | vmid + 0.25 V, code 7, boost | -5.9 ps | 211 ps | 1.8 ps |

Every zero lies between -7 and 0 ps. The sensor offset is the drift sensor's zero minus the pump's zero, with cpi_hold set and the comparator's own offset left out. The proportional pump's net charge at equal edges moves vp by 0.20, 0.10 and 0.28 mV a cycle at tt, ss and ff.

The charges rest on a 50 ps maximum step. With the first cp_int at tt, code 3 with the boost, the zero read -4.4, -5.2 and -4.8 ps at 5, 20 and 50 ps steps (scratch copies of the pump testbench). With the present cp_int at tt, a 5 ps step reads -3.2 ps at vmid with code 3 and the boost, -4.5 ps at vmid + 0.25 V with code 7 and the boost, and -3.3 ps at vmid - 0.25 V with code 0 and no boost, against -4.9, -6.5 and -4.7 ps at 50 ps (a scratch copy of the pump testbench with those three cases, before the 2 fF wire estimate on db_o was added). The sensor offset reads -0.2 ps at 5 ps. The first cycle after the operating point differs from the second by at most 0.003 fC. With the present cp_int the difference is 0.01 fC (0.3 ps) at vmid + 0.25 V with code 7 and the boost at tt, and the charge of cycles 2 to 9 stays within 0.002 fC of 0.155 fC.
