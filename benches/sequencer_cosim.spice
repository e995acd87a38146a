* The beam sequencer in d_cosim with its clock, reset, start and dwell; the control outputs are the nodes ending in _a

* wake_cycles must equal WAKE_CYCLES of the sequencer. A record from t_record starts at the first state
* change, and t_stop is 1 ns after the last sample pulse falls.
.param period=10n dwell=2 wake_cycles=4 t_release=2n start_edge=25n
.param t_record={start_edge + wake_cycles*period}
.param t_stop={start_edge + (wake_cycles + 8*dwell)*period + 1n}

* CLOCK, RESET AND START
Vclk clk_s 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
Vstart start_s 0 pwl(0 0 {start_edge-period/2} 0 {start_edge-period/2+50p} {vdd}
+ {start_edge+period/2} {vdd} {start_edge+period/2+50p} 0)
Rclk clk_s clk_a 100
Rrst rst_s rst_a 100
Rstart start_s start_a 100

* DWELL, ONE SOURCE PER BIT
.func dwell_bit(k) {vdd*(floor(dwell/2**k) - 2*floor(dwell/2**(k+1)))}
Vdwell0 dwell0_s 0 {dwell_bit(0)}
Vdwell1 dwell1_s 0 {dwell_bit(1)}
Vdwell2 dwell2_s 0 {dwell_bit(2)}
Vdwell3 dwell3_s 0 {dwell_bit(3)}
Vdwell4 dwell4_s 0 {dwell_bit(4)}
Vdwell5 dwell5_s 0 {dwell_bit(5)}
Vdwell6 dwell6_s 0 {dwell_bit(6)}
Vdwell7 dwell7_s 0 {dwell_bit(7)}
Rdwell0 dwell0_s dwell0_a 100
Rdwell1 dwell1_s dwell1_a 100
Rdwell2 dwell2_s dwell2_a 100
Rdwell3 dwell3_s dwell3_a 100
Rdwell4 dwell4_s dwell4_a 100
Rdwell5 dwell5_s dwell5_a 100
Rdwell6 dwell6_s dwell6_a 100
Rdwell7 dwell7_s dwell7_a 100

* SEQUENCER
* d_cosim packs each node list into a vector with its first node as the most significant bit.
Ain [dwell7_a dwell6_a dwell5_a dwell4_a dwell3_a dwell2_a dwell1_a dwell0_a start_a rst_a clk_a]
+ [dwell7 dwell6 dwell5 dwell4 dwell3 dwell2 dwell1 dwell0 start rst_n clk] logic_in
Aseq [dwell7 dwell6 dwell5 dwell4 dwell3 dwell2 dwell1 dwell0 start rst_n clk]
+ [busy_d sample_d beam2_d beam1_d beam0_d lna_en_d
+ code4_4_d code4_3_d code4_2_d code4_1_d code4_0_d code3_4_d code3_3_d code3_2_d code3_1_d code3_0_d
+ code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d
+ flip4_d flip3_d flip2_d flip1_d] sequencer
Aout [sample_d beam2_d beam1_d beam0_d lna_en_d
+ code4_4_d code4_3_d code4_2_d code4_1_d code4_0_d code3_4_d code3_3_d code3_2_d code3_1_d code3_0_d
+ code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d
+ flip4_d flip3_d flip2_d flip1_d]
+ [sample beam2 beam1 beam0 lna_en_a
+ code4_4_a code4_3_a code4_2_a code4_1_a code4_0_a code3_4_a code3_3_a code3_2_a code3_1_a code3_0_a
+ code2_4_a code2_3_a code2_2_a code2_1_a code2_0_a code1_4_a code1_3_a code1_2_a code1_1_a code1_0_a
+ flip4_a flip3_a flip2_a flip1_a] logic_out

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* The default output delay of d_cosim is 1 ns; 150 ps stands for the flops' clock-to-output time.
.model sequencer d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/rtl/beam_sequencer_cosim.vvp"]
