# vi for 800 MHz differs between the oscillator deck and the whole core

vi was first tuned to 800 MHz in a deck of the bias, V-to-I, ring and buffers with vp tied to vmid. In the whole core at that vi, with injection and pumps off, fb drifted against ref_pfd by 15 to 20 ps a reference cycle. The proportional pump's local vmid buffer sits 4.4 mV below vmid, which is enough at 350 MHz/V, and the core loads vmid and the bias outputs differently.

The oscillator deck now contains the proportional pump (off), and the bench corrects vi from a six-cycle free run of the whole core. The first cycle of that run is dropped from the fit, because the ring is still leaving its initial condition.
