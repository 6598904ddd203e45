* trng_ctrl in Icarus through d_cosim

.subckt trng_ctrl_cosim clk rst_n en raw bit bit_valid alarm vdd vss
+ supply=1.8 vvp="build/rtl/trng_ctrl.vvp"
+ t_in=50p t_clk_q=350p t_edge=100p c_clk=10f c_in=2f r_out=1k

* Input gate loads
cclk_n clk vss {c_clk/2}
cclk_p clk vdd {c_clk/2}
crst_n rst_n vss {c_in/2}
crst_p rst_n vdd {c_in/2}
cen_n en vss {c_in/2}
cen_p en vdd {c_in/2}
craw_n raw vss {c_in/2}
craw_p raw vdd {c_in/2}

* Input bridges
* in_low equals in_high so that no input ever reads unknown, because Verilog
* takes a swing from 0 through x to 1 as two rising edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(raw vss)]
+ [clk_d rst_n_d en_d raw_d] trng_ctrl_in
.model trng_ctrl_in adc_bridge in_low={supply/2} in_high={supply/2}
+ rise_delay={t_in} fall_delay={t_in}

* Logic
* d_cosim and the bridges draw nothing from vdd, so the logic's supply
* current must be added to any power figure by hand.
actrl [clk_d rst_n_d en_d raw_d] [bit_out_d bit_valid_d alarm_d] trng_ctrl_vlog
.model trng_ctrl_vlog d_cosim simulation="ivlng" sim_args=[{vvp}] delay={t_clk_q}

* Output drivers
aout [bit_out_d bit_valid_d alarm_d]
+ [%vd(bit_drive vss) %vd(valid_drive vss) %vd(alarm_drive vss)] trng_ctrl_out
.model trng_ctrl_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise={t_edge} t_fall={t_edge}
rbit bit_drive bit {r_out}
rvalid valid_drive bit_valid {r_out}
ralarm alarm_drive alarm {r_out}

.ends trng_ctrl_cosim
