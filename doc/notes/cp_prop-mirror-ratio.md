# cp_prop: scaled mirrors and DAC legs off by up to 8%

The first cut of cp_prop ran its reference at a quarter of the output current with quarter-width devices (W = 10 um against 40 um for the PMOS, 4 um against 16 um for the NMOS). In the DC pump deck the dn current was 8% above the up current at tt, ss and ff, although the drain voltages of reference and output matched within 20 mV. The DAC of cp_int showed the same effect: its codes 0, 3 and 7 came out at 7.5 : 10 : 13.7 instead of 7 : 10 : 14.

The SKY130 models give a narrow device less current per micron (a 1 um NMOS at L = 2 um carries about 20% less per micron than a 16 um one). Every ratio is now built from repeated identical instances. The DAC legs and the bias diode are made of 1 um units, and the 4:1 output of cp_prop uses four copies of the reference device. After the change the mismatch is below 1.6% at code 3 and the code ratios are within 1% of 7 : 10 : 14.
