* conversion control in icarus, standard-cell flip-flop timing at its pins
.subckt control VDD VSS CLK RST_N EN CMP DRV DRV_B REF REF_B CMP_CLK CMFB_P1 CMFB_P2 INT_RST BS BS_VALID

* input thresholds
* the thresholds are equal so that a slow edge is never read as unknown, which icarus
* would take as a clock edge
* the delays add up to no round multiple of a time step: an output event that lands on
* the present time point within rounding stops the transient with a time step too small
.model control_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=13p fall_delay=13p)
aclk_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CMP VSS)] [clk_d rst_n_d en_d cmp_d] control_in

* logic
.model control_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion_control.vvp"] delay=0.3n)
alogic [clk_d rst_n_d en_d cmp_d]
+ [drv_d drv_b_d ref_d ref_b_d cmp_clk_d cmfb_p1_d cmfb_p2_d int_rst_d bs_d bs_valid_d] control_logic

* output levels and edges
.model control_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
aout [drv_d drv_b_d ref_d ref_b_d cmp_clk_d cmfb_p1_d cmfb_p2_d int_rst_d bs_d bs_valid_d]
+ [drv_o drv_b_o ref_o ref_b_o cmp_clk_o cmfb_p1_o cmfb_p2_o int_rst_o bs_o bs_valid_o] control_out

* flip-flop output resistance
rdrv drv_o DRV 1k
rdrv_b drv_b_o DRV_B 1k
rref ref_o REF 1k
rref_b ref_b_o REF_B 1k
rcmp_clk cmp_clk_o CMP_CLK 1k
rcmfb_p1 cmfb_p1_o CMFB_P1 1k
rcmfb_p2 cmfb_p2_o CMFB_P2 1k
rint_rst int_rst_o INT_RST 1k
rbs bs_o BS 1k
rbs_valid bs_valid_o BS_VALID 1k
.ends control
