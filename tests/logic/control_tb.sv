`timescale 1ns / 1ps

module control_tb;

    localparam integer PERIODS       = 3000;
    localparam integer SYNC_LATENCY  = 3;
    localparam integer RELEASE_FIRST = 19;
    localparam integer RELEASE_LAST  = 34;
    localparam integer LOCK_LIMIT    = 4;

    logic CLK = 1'b0;
    logic RST_N;
    logic EN = 1'b0;
    logic CMP = 1'b0;

    wire DRV, DRV_B, REF, REF_B, CMP_CLK, CMFB_P1, CMFB_P2, INT_RST, BS, BS_VALID;

    conversion_control dut (.*);

    always #62.5 CLK = !CLK;

    integer seed = 20261219;
    integer checks = 0;
    integer failures = 0;
    integer k = -1;
    integer edges_since_reset = 0;
    integer en_high_edges = 0;
    integer en_low_edges = 0;
    integer en_hold = 200;
    integer bits = 0;
    integer releases = 0;
    integer restarts_mid_conversion = 0;
    integer cycles = 0;
    logic expected_selection = 1'b0;
    logic applied_bit = 1'b0;
    logic previous_int_rst = 1'b1;
    logic previous_selection = 1'b0;
    logic in_conversion = 1'b0;

    task automatic expect_level(input string name, input logic actual, input logic expected);
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0t k=%0d %s is %b, expected %b", $time, k, name, actual, expected);
        end
    endtask

    task automatic expect_true(input string name, input bit condition);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0t k=%0d %s", $time, k, name);
        end
    endtask

    function automatic logic phi0(input integer count);
        return (count == 15) || (count <= 6);
    endfunction

    function automatic logic phi1(input integer count);
        return (count >= 1) && (count <= 8);
    endfunction

    // bench count and enable history
    always @(posedge CLK) begin
        if (RST_N) edges_since_reset = edges_since_reset + 1;
        if (k >= 0) k = (k + 1) % 16;
        if (EN) begin
            en_high_edges = en_high_edges + 1;
            en_low_edges = 0;
        end else begin
            en_low_edges = en_low_edges + 1;
            en_high_edges = 0;
        end
    end

    // checks mid-cycle, then new inputs
    always @(negedge CLK) begin
        if (RST_N && k < 0) begin
            if (DRV === 1'b1) begin
                k = 0;
                expect_true("first DRV edge within the lock limit", edges_since_reset <= LOCK_LIMIT);
            end else begin
                expect_level("DRV before start", DRV, 1'b0);
                expect_level("DRV_B before start", DRV_B, 1'b1);
                expect_level("REF before start", REF, 1'b0);
                expect_level("REF_B before start", REF_B, 1'b1);
                expect_level("INT_RST before start", INT_RST, 1'b1);
                expect_true("no lock after reset", edges_since_reset <= LOCK_LIMIT);
            end
        end

        if (k >= 0) begin
            cycles = cycles + 1;

            // drive, clocks and cmfb phases
            expect_level("DRV", DRV, k <= 7);
            expect_level("DRV_B", DRV_B, !(k <= 7));
            expect_level("CMP_CLK", CMP_CLK, k == 12 || k == 13);
            expect_level("CMFB_P1", CMFB_P1, k == 3 || k == 4);
            expect_level("CMFB_P2", CMFB_P2, k == 10 || k == 11);

            // integrator reset
            if (en_low_edges >= SYNC_LATENCY)
                expect_level("INT_RST while EN low", INT_RST, 1'b1);
            if (en_high_edges > RELEASE_LAST)
                expect_level("INT_RST after release", INT_RST, 1'b0);
            if (previous_int_rst === 1'b1 && INT_RST === 1'b0) begin
                releases = releases + 1;
                expect_true("INT_RST release at k = 0", k == 0);
                expect_true("INT_RST held for a whole period",
                            en_high_edges >= RELEASE_FIRST && en_high_edges <= RELEASE_LAST);
            end
            if (previous_int_rst === 1'b0 && INT_RST === 1'b1) begin
                expect_true("INT_RST rises only after EN falls",
                            en_high_edges < SYNC_LATENCY && en_low_edges <= SYNC_LATENCY);
                restarts_mid_conversion = restarts_mid_conversion + 1;
            end

            // bitstream
            if (k == 14)
                expected_selection = (INT_RST === 1'b0) && applied_bit;
            if (INT_RST === 1'b1) begin
                expect_level("BS in reset", BS, 1'b0);
                expect_level("BS_VALID in reset", BS_VALID, 1'b0);
            end else begin
                expect_level("BS_VALID", BS_VALID, k == 14);
                expect_level("BS", BS, expected_selection);
                if (k == 14) bits = bits + 1;
            end

            // references and selection window
            expect_level("REF", REF, expected_selection ? phi1(k) : phi0(k));
            expect_level("REF_B", REF_B, !(expected_selection ? phi1(k) : phi0(k)));
            if (dut.selection !== previous_selection)
                expect_true("selection changes only at k = 9..14", k >= 9 && k <= 14);
            expect_level("selection", dut.selection, expected_selection);

            previous_int_rst = INT_RST;
            previous_selection = dut.selection;
        end

        // comparator output: the decision is held over the sampling edge, noise elsewhere
        if (k == 13) begin
            applied_bit = $random(seed);
            CMP = applied_bit;
        end else if (k != 14) begin
            CMP = $random(seed);
        end

        // enable: long conversions broken by short and long pauses at random counts
        if (RST_N) begin
            en_hold = en_hold - 1;
            if (en_hold <= 0) begin
                EN = !EN;
                if (EN)
                    en_hold = 40 + {$random(seed)} % 1500;
                else
                    en_hold = 1 + {$random(seed)} % 60;
            end
        end
    end

    initial begin
        RST_N = 1'b0;
        #300.0 RST_N = 1'b1;
        #1.0;
        wait (k == 0);
        repeat (PERIODS * 16) @(posedge CLK);
        @(negedge CLK);
        #1.0;

        // coverage
        expect_true("bits checked", bits >= PERIODS / 2);
        expect_true("integrator releases", releases >= 10);
        expect_true("restarts mid-conversion", restarts_mid_conversion >= 5);

        $display("control_tb: %0d cycles, %0d bits, %0d releases, %0d restarts mid-conversion",
                 cycles, bits, releases, restarts_mid_conversion);
        $display("RESULT control_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
