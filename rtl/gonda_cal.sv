// Start-up offset search over the trim code, one bit per majority of three comparator votes.
`timescale 1ns / 1ps

module gonda_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,   // held output above VCM
    output logic [6:0] trim,
    output logic       calm,
    output logic       done
);

    localparam logic [6:0] RESET_CODE = 7'b1000000;

    // A vote reaches the logic two clocks after its trial code is set: the conversion
    // runs in PH2 of the same clock, and the comparator strobes early in the next PH1.
    // Two equal votes decide the majority of three, so the third is taken only when they differ.
    localparam logic [1:0] FIRST_VOTE  = 2'd1;
    localparam logic [1:0] SECOND_VOTE = 2'd2;
    localparam logic [1:0] THIRD_VOTE  = 2'd3;

    logic [1:0] sync;
    logic       running;
    logic [2:0] bit_index;
    logic [1:0] tick;
    logic       first_vote;
    logic       decide;

    // RESET RELEASE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign running = sync[1] && !done;
    assign decide  = (tick == SECOND_VOTE && comp == first_vote) || tick == THIRD_VOTE;

    // SEARCH
    // When the first two votes differ, the third is the majority, so comp is the decision
    // whenever one is taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= RESET_CODE;
            calm       <= 1'b1;
            done       <= 1'b0;
            bit_index  <= 3'd6;
            tick       <= 2'd0;
            first_vote <= 1'b0;
        end else if (running) begin
            tick <= tick + 2'd1;
            if (tick == FIRST_VOTE)
                first_vote <= comp;
            if (decide) begin
                tick <= 2'd0;
                trim[bit_index] <= comp;
                if (bit_index == 3'd0) begin
                    calm <= 1'b0;
                    done <= 1'b1;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
