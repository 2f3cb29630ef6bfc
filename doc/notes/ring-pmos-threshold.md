# ring: standard PMOS at L = 0.3 um too slow for the virtual supply

The first ring used sky130_fd_pr__pfet_01v8 at L = 0.3 um for the stage PMOS. In a ring deck fed from a diode-connected PMOS at tt, the band mirror ran out of headroom before the ring reached 1 GHz, with vr within 0.1 V of vdd. At L = 0.3 um the standard PMOS carries only about 3 uA per 10 um with 0.9 V of gate drive (190 uA at L = 0.15 um), so the stages barely switch from a supply near 1 V.

The stage PMOS are now sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, the shortest length that the kit bins for that device, and the stage NMOS are sky130_fd_pr__nfet_01v8_lvt at L = 0.3 um. The ring now runs at 800 MHz from vr = 0.95 V at tt. The band mirror and the vtoi diode use the lvt PMOS as well, which keeps vbp near 1.05 V and the vtoi input pairs out of triode at the top of the window.
