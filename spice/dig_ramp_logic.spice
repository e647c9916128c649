* ---------------------------------------------------------------- dig_ramp_logic.spice
* Control RTL in Icarus behind standard cells
* ----------------------------------------------------------------

* The RTL runs through d_cosim from build/rtl/dig_ramp_ctrl.vvp, which must be
* built before the deck runs. $ROOT is the project root, which signoff fills in.
* The vector order follows the module's ports, inputs first, buses MSB first.

.subckt dig_ramp_logic vdd_logic vss clk rst_n start sel0 sel1 cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 ready overflow underflow
+ en0 en1 en2 en3 track reset cmp_live

* ---------------------------------------------------------------- comparator input
xbuf_cmp cmp_buffered cmp vdd_logic vss sg13g2_buf_1

* ---------------------------------------------------------------- into the logic
abridge_in [clk rst_n start sel1 sel0 cmp_buffered]
+          [d_clk d_rst_n d_start d_sel1 d_sel0 d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+                          rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- control RTL
acontrol [d_clk d_rst_n d_start d_sel1 d_sel0 d_cmp]
+        [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+         d_ready d_overflow d_underflow d_en3 d_en2 d_en1 d_en0 d_track d_reset d_cmp_live] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dig_ramp_ctrl.vvp"]

* ---------------------------------------------------------------- out of the logic
abridge_out [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+            d_ready d_overflow d_underflow d_en3 d_en2 d_en1 d_en0 d_track d_reset d_cmp_live]
+           [a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0
+            a_ready a_overflow a_underflow a_en3 a_en2 a_en1 a_en0 a_track a_reset a_cmp_live] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=100p t_fall=100p

* ---------------------------------------------------------------- result buffers
xbuf_code0     code0     a_code0     vdd_logic vss sg13g2_buf_1
xbuf_code1     code1     a_code1     vdd_logic vss sg13g2_buf_1
xbuf_code2     code2     a_code2     vdd_logic vss sg13g2_buf_1
xbuf_code3     code3     a_code3     vdd_logic vss sg13g2_buf_1
xbuf_code4     code4     a_code4     vdd_logic vss sg13g2_buf_1
xbuf_code5     code5     a_code5     vdd_logic vss sg13g2_buf_1
xbuf_code6     code6     a_code6     vdd_logic vss sg13g2_buf_1
xbuf_code7     code7     a_code7     vdd_logic vss sg13g2_buf_1
xbuf_code8     code8     a_code8     vdd_logic vss sg13g2_buf_1
xbuf_ready     ready     a_ready     vdd_logic vss sg13g2_buf_1
xbuf_overflow  overflow  a_overflow  vdd_logic vss sg13g2_buf_1
xbuf_underflow underflow a_underflow vdd_logic vss sg13g2_buf_1

* ---------------------------------------------------------------- level-shifter drivers
xbuf_en0       en0       a_en0       vdd_logic vss sg13g2_buf_2
xbuf_en1       en1       a_en1       vdd_logic vss sg13g2_buf_2
xbuf_en2       en2       a_en2       vdd_logic vss sg13g2_buf_2
xbuf_en3       en3       a_en3       vdd_logic vss sg13g2_buf_2
xbuf_track     track     a_track     vdd_logic vss sg13g2_buf_2
xbuf_reset     reset     a_reset     vdd_logic vss sg13g2_buf_2
xbuf_cmp_live  cmp_live  a_cmp_live  vdd_logic vss sg13g2_buf_2

.ends dig_ramp_logic
