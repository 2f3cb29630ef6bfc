.subckt pfd vdd vss ref_pfd fb up upb dn dnb
Ain [ref_pfd fb vdd] [ref_d fb_d one] sense
Aup one ref_d null reset up_d upb_d flop
Adn one fb_d null reset dn_d dnb_d flop
Aand [up_d dn_d] reset both
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=150p fall_delay=50p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends pfd
