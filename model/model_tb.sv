`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_PERIOD = 125.0;
    localparam real RESET_RELEASE = 11000.0;
    localparam real ENABLE = 12000.0;
    localparam real PERIOD = 2000.0;

    logic   clk = 1'b0;
    logic   rst_n;
    logic   en = 1'b0;
    logic   cmp;
    logic   drv;
    logic   drv_b;
    logic   ref_p;
    logic   ref_b;
    logic   cmp_clk;
    logic   cmfb_p1;
    logic   cmfb_p2;
    logic   int_rst;
    logic   bs;
    logic   bs_valid;
    integer periods;
    integer bits = 0;

    conversion_control control (
        .CLK(clk), .RST_N(rst_n), .EN(en), .CMP(cmp),
        .DRV(drv), .DRV_B(drv_b), .REF(ref_p), .REF_B(ref_b), .CMP_CLK(cmp_clk),
        .CMFB_P1(cmfb_p1), .CMFB_P2(cmfb_p2), .INT_RST(int_rst), .BS(bs), .BS_VALID(bs_valid)
    );

    modulator_model model (
        .DRV(drv), .DRV_B(drv_b), .REF(ref_p), .REF_B(ref_b), .CMP_CLK(cmp_clk),
        .CMFB_P1(cmfb_p1), .CMFB_P2(cmfb_p2), .INT_RST(int_rst), .CMP(cmp)
    );

    // 8 MHz clock
    always #(CLOCK_PERIOD / 2) clk = !clk;

    // reset release and enable as the conversion bench drives them
    initial begin
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "model_tb: give the number of bits to record with +periods=N");
        rst_n = 1'b0;
        #(RESET_RELEASE) rst_n = 1'b1;
        #(ENABLE - RESET_RELEASE) en = 1'b1;
        #(PERIOD * (periods + 8));
        $fatal(1, "model_tb: %0d of %0d bits by %.0f ns", bits, periods, $realtime);
    end

    // first integrator at every comparator strobe
    always @(model.strobe)
        $display("strobe %.3f %.12e", $realtime, model.integrator_output);

    // BS half a clock after BS_VALID rises, as the conversion bench reads it
    always @(posedge bs_valid) begin
        #(CLOCK_PERIOD / 2);
        $display("bit %.3f %b", $realtime - CLOCK_PERIOD / 2, bs);
        bits++;
    end

    // stop at the strobe after the last bit
    always @(model.strobe)
        if (bits >= periods) begin
            $display("done %0d", bits);
            $finish(0);
        end

endmodule
