.subckt hasvel_div_beh vdd vss clk nsel1 nsel0 div
.param count=14 delay=20p

* INPUTS
Bclock clock_level 0 V = v(clk,vss)/max(v(vdd,vss), 0.1)
Bselect1 select1_level 0 V = v(nsel1,vss)/max(v(vdd,vss), 0.1)
Bselect0 select0_level 0 V = v(nsel0,vss)/max(v(vdd,vss), 0.1)
Ainputs [clock_level select1_level select0_level] [clock select1 select0] to_digital
.model to_digital adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)

* COUNTERS
* One counter for each N, and nsel picks one. Each counter rises once every N clock edges. The selected
* counter starts at count (its i_count), so its first div edge comes on clk edge N + 1 - count, or on the
* first edge for count 0. The default puts it on the second edge. delay is fitted to the transistor divider.
Adivide12 clock divided12 divide12
Adivide13 clock divided13 divide13
Adivide14 clock divided14 divide14
Adivide15 clock divided15 divide15
.model divide12 d_fdiv(div_factor=12 high_cycles=6 i_count={min(count, 11)} rise_delay={delay} fall_delay={delay})
.model divide13 d_fdiv(div_factor=13 high_cycles=6 i_count={min(count, 12)} rise_delay={delay} fall_delay={delay})
.model divide14 d_fdiv(div_factor=14 high_cycles=7 i_count={min(count, 13)} rise_delay={delay} fall_delay={delay})
.model divide15 d_fdiv(div_factor=15 high_cycles=7 i_count={min(count, 14)} rise_delay={delay} fall_delay={delay})

* SELECT
Apick12 [~select1 ~select0 divided12] picked12 pick
Apick13 [~select1 select0 divided13] picked13 pick
Apick14 [select1 ~select0 divided14] picked14 pick
Apick15 [select1 select0 divided15] picked15 pick
Amerge [picked12 picked13 picked14 picked15] divided merge
.model pick d_and(rise_delay=1p fall_delay=1p input_load=0)
.model merge d_or(rise_delay=1p fall_delay=1p input_load=0)

* OUTPUT
Aoutput [divided] [divided_level] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bdiv div vss V = v(divided_level)*v(vdd,vss)

.ends
