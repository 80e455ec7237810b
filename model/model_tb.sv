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
    logic   decision;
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
    bit     replaying = 1'b0;
    bit     replay_bits [$];
    logic   replayed = 1'b0;

    conversion_control control (
        .CLK(clk), .RST_N(rst_n), .EN(en), .CMP(decision),
        .DRV(drv), .DRV_B(drv_b), .REF(ref_p), .REF_B(ref_b), .CMP_CLK(cmp_clk),
        .CMFB_P1(cmfb_p1), .CMFB_P2(cmfb_p2), .INT_RST(int_rst), .BS(bs), .BS_VALID(bs_valid)
    );

    modulator_model model (
        .DRV(drv), .DRV_B(drv_b), .REF(ref_p), .REF_B(ref_b), .CMP_CLK(cmp_clk),
        .CMFB_P1(cmfb_p1), .CMFB_P2(cmfb_p2), .INT_RST(int_rst), .CMP(cmp)
    );

    // the comparator's decision, or the replayed selection in its place
    assign decision = replaying ? replayed : cmp;

    // 8 MHz clock
    always #(CLOCK_PERIOD / 2) clk = !clk;

    // reset release and enable as the conversion bench drives them
    initial begin
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "model_tb: give the number of bits to record with +periods=N");
        load_replay();
        rst_n = 1'b0;
        #(RESET_RELEASE) rst_n = 1'b1;
        #(ENABLE - RESET_RELEASE) en = 1'b1;
        #(PERIOD * (periods + 8));
        $fatal(1, "model_tb: %0d of %0d bits by %.0f ns", bits, periods, $realtime);
    end

    // replayed selection, one bit a line, from +replay=PATH
    task automatic load_replay();
        string  path;
        string  line;
        string  bit_text;
        string  extra;
        integer file;
        integer line_number;

        if (!$value$plusargs("replay=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: can't open the replay file %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            bit_text = "";
            if ($sscanf(line, "%s %s", bit_text, extra) != 1 || (bit_text != "0" && bit_text != "1"))
                $fatal(1, "model_tb: line %0d of %s is not a single 0 or 1", line_number, path);
            replay_bits.push_back(bit_text == "1");
        end
        $fclose(file);
        if (replay_bits.size() < periods)
            $fatal(1, "model_tb: %s holds %0d bits, the run needs %0d", path, replay_bits.size(), periods);
        replaying = 1'b1;
    endtask

    // the next bit's selection at each strobe, where the comparator would decide it; past
    // the last bit it is unknown, so that a bit taken from it shows in the output
    always @(posedge cmp_clk)
        if (replaying)
            replayed = bits < replay_bits.size() ? replay_bits[bits] : 1'bx;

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
