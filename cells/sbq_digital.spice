* ==========================================================================
* sbq_digital.spice              calibration logic in d_cosim, cell drivers
* ==========================================================================
* The deck's run folder must hold sbq_cal.vvp, built by
*   iverilog -g2012 -s sbq_cal_cosim -o sbq_cal.vvp rtl/sbq_cal.sv rtl/sbq_cal_cosim.sv
* and the deck must include the kit's sg13g2_stdcell netlist.

.subckt sbq_digital CLK RST_N EN MODE0 MODE1 MODE2 DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF EN_B1A EN_B2B EN_B3A CMP_EN DONE
+ VDD VSS

* ---- inputs: one threshold at half the supply -----------------------------
* Separate low and high thresholds would pass an unknown state between them,
* and Verilog counts 1-x-0 as two falling edges: the SAR would run double speed.
ain   [CLK RST_N EN MODE2 MODE1 MODE0 DEC]
+     [d_clk d_rst_n d_en d_mode2 d_mode1 d_mode0 d_dec]           in_bridge
.model in_bridge adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                            rise_delay=1n fall_delay=1n)

* ---- logic: sbq_cal in Icarus ---------------------------------------------
acal  [d_clk d_rst_n d_en d_mode2 d_mode1 d_mode0 d_dec]
+     [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+      d_half d_en_b1a d_en_b2b d_en_b3a d_cmp_en d_done]          cal_logic
.model cal_logic d_cosim (simulation="ivlng" sim_args=["sbq_cal.vvp"])

* ---- outputs: bridge edges of a minimum cell at 1.2 V ---------------------
* An unknown level leaves the bridge at mid-supply, so a missing reset shows
* as crowbar current in the drivers.
aout  [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+      d_half d_en_b1a d_en_b2b d_en_b3a d_cmp_en d_done]
+     [a_code0 a_code1 a_code2 a_code3 a_code4 a_code5
+      a_half a_en_b1a a_en_b2b a_en_b3a a_cmp_en a_done]          out_bridge
.model out_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                             t_rise=2n t_fall=2n)

* ---- drivers into the analog ------------------------------------------------
xbuf_code0   CODE0   a_code0   VDD VSS  sg13g2_buf_1
xbuf_code1   CODE1   a_code1   VDD VSS  sg13g2_buf_1
xbuf_code2   CODE2   a_code2   VDD VSS  sg13g2_buf_1
xbuf_code3   CODE3   a_code3   VDD VSS  sg13g2_buf_1
xbuf_code4   CODE4   a_code4   VDD VSS  sg13g2_buf_1
xbuf_code5   CODE5   a_code5   VDD VSS  sg13g2_buf_1
xbuf_half    HALF    a_half    VDD VSS  sg13g2_buf_1
xbuf_en_b1a  EN_B1A  a_en_b1a  VDD VSS  sg13g2_buf_1
xbuf_en_b2b  EN_B2B  a_en_b2b  VDD VSS  sg13g2_buf_1
xbuf_en_b3a  EN_B3A  a_en_b3a  VDD VSS  sg13g2_buf_1
xbuf_cmp_en  CMP_EN  a_cmp_en  VDD VSS  sg13g2_buf_1
xbuf_done    DONE    a_done    VDD VSS  sg13g2_buf_1

.ends sbq_digital
