# cp_int: cascode bias diodes starved the mirrors

The cascode gates were first taken from narrow, long diodes (W/L = 0.5/4) fed with 2.5 uA. In the DC pump deck at ss the PMOS cascode gate sat at 0.11 V, so the cascodes acted as closed switches and the reference source ran in triode. The NMOS cascode gate was high enough to push the NMOS sources to 0.15 V drain voltage.

The PMOS bias diode is now an lvt device of W/L = 2/2, which places the cascode gate so that the PMOS sources keep about 0.2 V at 35 uA (code 7 with the boost). The NMOS bias diode is W/L = 1/6. Because the bias is fixed while the pump current spans 8:1, the sources have more headroom at low codes, which is harmless.
