`timescale 1ns / 1ps

module conversion_control (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic CMP,
    output logic DRV,
    output logic DRV_B,
    output logic REF,
    output logic REF_B,
    output logic CMP_CLK,
    output logic CMFB_P1,
    output logic CMFB_P2,
    output logic INT_RST,
    output logic BS,
    output logic BS_VALID
);

    logic [1:0] reset_sync;
    logic       rst_n_sync;
    logic [1:0] en_sync;
    logic       enable;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       started;
    logic       selection;
    logic       int_rst_next;
    logic       selection_next;
    logic       phi0_next;
    logic       phi1_next;
    logic       ref_next;
    logic       bit_slot;

    // reset release synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n_sync = reset_sync[1];

    // enable synchroniser
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], EN};
    end

    assign enable = en_sync[1];

    // next state
    assign count_next = count + 4'd1;
    assign bit_slot   = (count_next == 4'd14);

    // INT_RST falls only at the start of k = 0, after one whole period with EN high
    assign int_rst_next = !enable || !(started && count_next == 4'd0) && INT_RST;

    assign selection_next = bit_slot ? (CMP && !int_rst_next) : selection;

    assign phi0_next = (count_next == 4'd15) || (count_next <= 4'd6);
    assign phi1_next = (count_next >= 4'd1) && (count_next <= 4'd8);
    assign ref_next  = selection_next ? phi1_next : phi0_next;

    // counter and period state
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            count     <= 4'd15;
            started   <= 1'b0;
            selection <= 1'b0;
        end else begin
            count     <= count_next;
            selection <= selection_next;
            if (!enable)
                started <= 1'b0;
            else if (count_next == 4'd0)
                started <= 1'b1;
        end
    end

    // output flip-flops, all on the same edge
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            DRV      <= 1'b0;
            DRV_B    <= 1'b1;
            REF      <= 1'b0;
            REF_B    <= 1'b1;
            CMP_CLK  <= 1'b0;
            CMFB_P1  <= 1'b0;
            CMFB_P2  <= 1'b0;
            INT_RST  <= 1'b1;
            BS       <= 1'b0;
            BS_VALID <= 1'b0;
        end else begin
            DRV      <= (count_next <= 4'd7);
            DRV_B    <= !(count_next <= 4'd7);
            REF      <= ref_next;
            REF_B    <= !ref_next;
            CMP_CLK  <= (count_next == 4'd12) || (count_next == 4'd13);
            CMFB_P1  <= (count_next == 4'd3) || (count_next == 4'd4);
            CMFB_P2  <= (count_next == 4'd10) || (count_next == 4'd11);
            INT_RST  <= int_rst_next;
            BS       <= selection_next && !int_rst_next;
            BS_VALID <= bit_slot && !int_rst_next;
        end
    end

endmodule
