# Kit header of the ISF and jitter targets

make isf and make jitter used to build a kit header of their own and ran ngspice without signoff's start-up file, which sets, among others, ngbehavior=hsa. On the same circuit that moved the ring's band frequencies at ss by 0.2 to 0.45 MHz against the benches.

Both targets now run as command benches of benches/phase_noise.toml, a configuration that includes signoff/siclo.toml and adds the benches isf and jitter with no rows. `signoff sim` then gives the scripts the corner's header, supply and block netlist through SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_NETLIST, and the start-up file to every ngspice run, as it does for the model bench. A script run outside the tool stops with an error instead of building its own header. The file lies outside signoff/, so make signoff never reads it.

| Run | CPU minutes | Figures |
|---|---|---|
| `make isf CORNER=tt` | 3.74 | gamma_dc 0.2308, gamma_rms 0.3832, band 3 at 793.5 MHz |
| `make jitter CORNER=tt` (MODE=inject) | 12.29 | worst 27.663 ps rms at N 12, window bottom |

Both ran on the working tree on top of 689dbe0. Every deck in the run folders includes the header that signoff wrote there (for example build/signoff/phase_noise.sim.isf/spec/isf/tt/header.spice), and each ngspice log opens with "Compatibility modes selected: hs a", which only the start-up file selects. The figures agree to the last printed digit with the model bench at tt as recorded in the note "Model bench: CPU of the ring deck" (gamma_dc 0.2308, gamma_rms 0.3832, jitter_inject_ps 27.663). The jitter run redrew doc/phase_noise.png, which was left as committed.
