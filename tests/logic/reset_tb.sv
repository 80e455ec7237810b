`timescale 1ns / 1ps

module reset_tb;

    localparam integer PERIODS = 40;

    logic CLK = 1'b0;
    logic RST_N;
    logic EN = 1'b0;
    logic CMP = 1'b0;

    wire DRV, DRV_B, REF, REF_B, CMP_CLK, CMFB_P1, CMFB_P2, INT_RST, BS, BS_VALID;

    conversion_control dut (.*);

    always #62.5 CLK = !CLK;

    integer seed = 7919;
    integer checks = 0;
    integer unknowns = 0;

    task automatic sample(input string when_taken);
        logic [9:0] outputs;
        outputs = {DRV, DRV_B, REF, REF_B, CMP_CLK, CMFB_P1, CMFB_P2, INT_RST, BS, BS_VALID};
        for (int i = 0; i < 10; i++) begin
            checks = checks + 1;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns = unknowns + 1;
                if (unknowns <= 20)
                    $display("UNKNOWN t=%0t %s output bit %0d is %b", $time, when_taken, i, outputs[i]);
            end
        end
    endtask

    task automatic watch_periods(input string when_taken);
        sample({when_taken, ", right after release"});
        repeat (PERIODS * 16) begin
            @(posedge CLK);
            #1.0 sample(when_taken);
            @(negedge CLK);
            CMP = $random(seed);
            #1.0 sample(when_taken);
        end
    endtask

    initial begin
        // power-up reset, enable already high
        RST_N = 1'b0;
        EN = 1'b1;
        #10.0 sample("power-up reset asserted");
        #427.3 RST_N = 1'b1;
        #0.001 watch_periods("power-up");

        // reset in mid-conversion, released near a clock edge
        #731.9 RST_N = 1'b0;
        #1.0 sample("reset asserted in conversion");
        @(posedge CLK);
        #0.01 RST_N = 1'b1;
        #0.001 watch_periods("reset in conversion");

        // reset with enable low, enable raised afterwards
        EN = 1'b0;
        #313.7 RST_N = 1'b0;
        #1.0 sample("reset asserted, enable low");
        #505.1 RST_N = 1'b1;
        #0.001 sample("enable low, right after release");
        #2000.0 EN = 1'b1;
        watch_periods("enable raised after reset");

        $display("RESULT reset_tb checks %0d unknowns %0d", checks, unknowns);
        $finish;
    end

endmodule
