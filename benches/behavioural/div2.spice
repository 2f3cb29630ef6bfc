.subckt div2 vdd vss clk out
Ain [clk] [clk_d] sense
Aflop q_bar clk_d null null q q_bar flop
Aout [q] [out] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends div2
