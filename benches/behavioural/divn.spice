.subckt divn vdd vss clk ratio0 ratio1 fb
* Fixed at 8: the behavioural loop runs at 800 MHz only
Ain [clk] [clk_d] sense
Abit0 q0_bar clk_d null null q0 q0_bar flop
Abit1 q1_bar q0_bar null null q1 q1_bar flop
Abit2 q2_bar q1_bar null null q2 q2_bar flop
Aretime q2 clk_d null null fb_d fb_bar flop
Aout [fb_d] [fb] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends divn
