`timescale 1ns / 1ps

module loop_tb;

    localparam real    CLOCK_PERIOD  = 125.0;
    localparam real    TOLERANCE     = 0.001;
    localparam integer SYNC_LATENCY  = 3;
    localparam integer RELEASE_FIRST = 19;
    localparam integer RELEASE_LAST  = 34;
    localparam integer IDLE_CLOCKS   = 45;
    localparam integer FIRST_PERIODS = 300;
    localparam integer PAUSE_CLOCKS  = 171;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;

    wire DRV, DRV_B, REF, REF_B, CMP_CLK, CMFB_P1, CMFB_P2, INT_RST, BS, BS_VALID, CMP;

    conversion_control control (.*);

    modulator_model model (
        .DRV(DRV), .DRV_B(DRV_B), .REF(REF), .REF_B(REF_B), .CMP_CLK(CMP_CLK),
        .CMFB_P1(CMFB_P1), .CMFB_P2(CMFB_P2), .INT_RST(INT_RST), .CMP(CMP)
    );

    always #(CLOCK_PERIOD / 2) CLK = !CLK;

    integer recorded;
    integer checks = 0;
    integer failures = 0;
    integer k = -1;
    integer conversion = 0;
    integer conversion_bits = 0;
    integer releases = 0;
    integer restarts = 0;
    integer en_high_edges = 0;
    integer en_low_edges = 0;
    integer window_rises = 0;
    integer window_falls = 0;
    integer valid_pulses = 0;
    integer total_bits = 0;
    integer before_edges = 0;
    integer after_edges = 0;
    logic   decision = 1'b0;
    logic   selected = 1'b0;
    logic   previous_int_rst = 1'b1;
    logic   previous_selection = 1'b0;
    logic   previous_drv = 1'b0;
    logic   window_open = 1'b0;
    realtime drive_rise = -1.0e9;
    realtime drive_fall = -1.0e9;
    realtime pending_rise = -1.0;
    realtime pending_fall = -1.0;
    realtime ref_edge = -1.0;
    realtime ref_b_edge = -1.0;
    realtime valid_rise = -1.0;

    task automatic expect_true(input string name, input bit condition);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0t k=%0d %s", $time, k, name);
        end
    endtask

    task automatic expect_level(input string name, input logic actual, input logic expected);
        expect_true($sformatf("%s is %b, expected %b", name, actual, expected), actual === expected);
    endtask

    function automatic bit one_period(input realtime difference);
        return difference > CLOCK_PERIOD - TOLERANCE && difference < CLOCK_PERIOD + TOLERANCE;
    endfunction

    function automatic logic phi0(input integer count);
        return (count == 15) || (count <= 6);
    endfunction

    function automatic logic phi1(input integer count);
        return (count >= 1) && (count <= 8);
    endfunction

    function automatic bit equal_window(input integer count);
        return (count >= 1 && count <= 6) || (count >= 9 && count <= 14);
    endfunction

    // bench count and enable history
    always @(posedge CLK) begin
        if (k >= 0) k = (k + 1) % 16;
        if (EN) begin
            en_high_edges = en_high_edges + 1;
            en_low_edges = 0;
        end else begin
            en_low_edges = en_low_edges + 1;
            en_high_edges = 0;
        end
    end

    // drive edges close the reference edges that came one period before them
    always @(posedge DRV) begin
        drive_rise = $realtime;
        if (pending_rise >= 0.0) begin
            expect_true("phi0 rise one period before the drive rise", one_period(drive_rise - pending_rise));
            pending_rise = -1.0;
        end
    end

    always @(negedge DRV) begin
        drive_fall = $realtime;
        if (pending_fall >= 0.0) begin
            expect_true("phi0 fall one period before the drive fall", one_period(drive_fall - pending_fall));
            pending_fall = -1.0;
        end
    end

    // each reference edge lies one period after a drive edge (phi1) or before the next (phi0)
    always @(posedge REF) begin
        ref_edge = $realtime;
        window_rises = window_rises + 1;
        if (k >= 0) begin
            if (one_period(ref_edge - drive_rise)) begin
                after_edges = after_edges + 1;
                expect_true("REF rises on phi1 only when it is selected", selected === 1'b1);
            end else begin
                before_edges = before_edges + 1;
                expect_true("REF rise without a drive edge to close it", pending_rise < 0.0);
                pending_rise = ref_edge;
                expect_true("REF rises on phi0 only when it is selected", selected === 1'b0);
            end
        end
    end

    always @(negedge REF) begin
        ref_edge = $realtime;
        window_falls = window_falls + 1;
        if (k >= 0) begin
            if (one_period(ref_edge - drive_fall)) begin
                after_edges = after_edges + 1;
                expect_true("REF falls on phi1 only when it is selected", selected === 1'b1);
            end else begin
                before_edges = before_edges + 1;
                expect_true("REF fall without a drive edge to close it", pending_fall < 0.0);
                pending_fall = ref_edge;
                expect_true("REF falls on phi0 only when it is selected", selected === 1'b0);
            end
        end
    end

    always @(REF_B)
        ref_b_edge = $realtime;

    // one CLK cycle per bit
    always @(posedge BS_VALID)
        valid_rise = $realtime;

    always @(negedge BS_VALID) begin
        if (k >= 0) begin
            valid_pulses = valid_pulses + 1;
            expect_true("BS_VALID high for one CLK cycle", one_period($realtime - valid_rise));
        end
    end

    // levels mid-cycle, then the enable
    always @(negedge CLK) begin
        if (RST_N && k < 0 && DRV === 1'b1 && previous_drv === 1'b0)
            k = 0;
        if (k >= 0) begin
            expect_level("DRV", DRV, k <= 7);
            expect_level("DRV_B", DRV_B, !(k <= 7));
            expect_level("REF_B", REF_B, !REF);
            expect_true("REF_B switches with REF", ref_b_edge == ref_edge);
            expect_level("REF", REF, selected ? phi1(k) : phi0(k));

            // selection register
            if (control.selection !== previous_selection)
                expect_true("selection changes only in k = 1..6 or 9..14", equal_window(k));
            previous_selection = control.selection;

            // integrator reset
            if (en_low_edges >= SYNC_LATENCY)
                expect_level("INT_RST while EN is low", INT_RST, 1'b1);
            if (en_high_edges > 0 && en_high_edges < RELEASE_FIRST)
                expect_level("INT_RST in the first period after EN rises", INT_RST, 1'b1);
            if (en_high_edges > RELEASE_LAST)
                expect_level("INT_RST after its release", INT_RST, 1'b0);
            if (previous_int_rst === 1'b1 && INT_RST === 1'b0) begin
                releases = releases + 1;
                conversion = conversion + 1;
                conversion_bits = 0;
                expect_true("INT_RST released at k = 0", k == 0);
                expect_true("INT_RST held for the first whole period",
                            en_high_edges >= RELEASE_FIRST && en_high_edges <= RELEASE_LAST);
            end
            if (previous_int_rst === 1'b0 && INT_RST === 1'b1) begin
                restarts = restarts + 1;
                expect_true("INT_RST rises only after EN falls",
                            en_low_edges > 0 && en_low_edges <= SYNC_LATENCY);
            end
            previous_int_rst = INT_RST;

            // comparator decision, taken while the strobe's result is held
            if (k == 13)
                decision = CMP;

            // bit slot: the decision selects the reference of the next window
            if (k == 14) begin
                if (INT_RST === 1'b0) begin
                    expect_level("BS_VALID in the bit slot", BS_VALID, 1'b1);
                    expect_level("BS, the comparator's decision", BS, decision);
                    selected = decision;
                    conversion_bits = conversion_bits + 1;
                    total_bits = total_bits + 1;
                    if (conversion == 2 && conversion_bits <= recorded)
                        $display("bit %b", BS);
                end else begin
                    expect_level("BS_VALID in reset", BS_VALID, 1'b0);
                    expect_level("BS in reset", BS, 1'b0);
                    selected = 1'b0;
                end
                if (window_open) begin
                    expect_true("one REF rise in the window", window_rises == 1);
                    expect_true("one REF fall in the window", window_falls == 1);
                end
                window_open = 1'b1;
                window_rises = 0;
                window_falls = 0;
            end else begin
                expect_level("BS_VALID outside the bit slot", BS_VALID, 1'b0);
            end
        end
        previous_drv = DRV;
    end

    initial begin
        if (!$value$plusargs("bits=%d", recorded) || recorded < 1)
            $fatal(1, "loop_tb: give the number of bits of the second conversion with +bits=N");

        // reset, then the control idles with EN low
        #437.5 RST_N = 1'b1;
        wait (k == 0);
        repeat (IDLE_CLOCKS) @(negedge CLK);
        EN = 1'b1;

        // first conversion, then a pause that is no whole number of periods
        wait (conversion == 1);
        repeat (FIRST_PERIODS * 16 + 5) @(negedge CLK);
        EN = 1'b0;
        repeat (PAUSE_CLOCKS) @(negedge CLK);
        EN = 1'b1;

        // second conversion, the one decoded
        wait (conversion == 2 && conversion_bits == recorded);
        repeat (40) @(negedge CLK);

        expect_true("no phi0 edge left open", pending_rise < 0.0 && pending_fall < 0.0);
        expect_true("two integrator releases", releases == 2);
        expect_true("one restart", restarts == 1);
        expect_true("both references used", before_edges >= 100 && after_edges >= 100);
        expect_true("one BS_VALID pulse a bit", valid_pulses == total_bits);
        expect_true("first conversion's length", total_bits - conversion_bits == FIRST_PERIODS);

        $display("loop_tb: %0d bits recorded, %0d BS_VALID pulses, %0d phi0 and %0d phi1 edges",
                 conversion_bits, valid_pulses, before_edges, after_edges);
        $display("RESULT loop_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
