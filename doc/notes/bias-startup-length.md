# bias: long start-up pull-up fails the model check at ss

The start-up pull-up was first drawn as a 0.42 um by 20 um sky130_fd_pr__pfet_01v8. At ss the transient stopped at once with a BSIM4 parameter error (Pclm below zero) in the bias deck. The kit's long-channel bin for that device does not hold at the ss corner.

The pull-up is now 0.42 um by 8 um and draws about 1 uA. The bias starts from a 1 us supply ramp at all three corners and settles to 10.1 uA at tt, 8.2 uA at ss and 12.6 uA at ff on each output.
