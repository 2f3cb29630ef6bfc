.subckt drift vdd vss sense vmid drift_rst clk drift
Csense sense vss 0.25p
Rleak sense vss 1g
Brst vss sense I = -(v(drift_rst) > 0.9 ? 1 : 0)*(v(sense) - v(vmid))/1k
Bcmp above vss V = v(sense) > v(vmid) ? 1.8 : 0
Ain [above clk vdd] [above_d clk_d one] sense_bridge
Alatch above_d clk_d null null drift_d drift_nd flop
Aout [drift_d] [drift] drive
.model sense_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends drift
