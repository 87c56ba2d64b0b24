// Start-up offset search over the trim code, one bit per majority of three comparator votes.
`timescale 1ns / 1ps

module gonda_cal (
    input  logic       clk,    // VOTE: inside PH1, after the comparator has decided
    input  logic       rst_n,
    input  logic       comp,   // held output above VCM
    output logic [6:0] trim,
    output logic       calm,
    output logic       done
);

    localparam logic [6:0] RESET_CODE = 7'b1000000;

    logic [1:0] sync;
    logic       running;
    logic [2:0] bit_index;
    logic [1:0] votes;       // votes already taken on the trial code
    logic       first_vote;
    logic       decide;

    // RESET RELEASE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign running = sync[1] && !done;

    // Each edge brings the vote of the conversion just made at the trial code, and a new code set
    // here reaches the plates before the next PH2. Two equal votes decide the majority of three,
    // so the third is taken only when they differ, and comp is then the decision.
    assign decide = (votes == 2'd1 && comp == first_vote) || votes == 2'd2;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= RESET_CODE;
            calm       <= 1'b1;
            done       <= 1'b0;
            bit_index  <= 3'd6;
            votes      <= 2'd0;
            first_vote <= 1'b0;
        end else if (running) begin
            votes <= votes + 2'd1;
            if (votes == 2'd0)
                first_vote <= comp;
            if (decide) begin
                votes <= 2'd0;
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
