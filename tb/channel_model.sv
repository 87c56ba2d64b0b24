// Real-number stand-in for the channel's offset path and comparator, for the logic bench.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic [6:0] trim,
    input  logic       calm,
    output logic       comp
);

    localparam time STROBE_DELAY = 50ns;  // comparator decision after the rising edge

    real         offset_mv      = 0.0;   // output before trim, from VCM
    real         comp_offset_mv = 0.0;   // comparator threshold, from VCM
    real         noise_mv       = 0.0;   // rms, on every decision
    int unsigned state          = 32'd1;
    real         held_mv        = 0.0;

    initial comp = 1'b0;

    task automatic configure(input real offset, input real comparator_offset, input real noise,
                             input int unsigned seed);
        offset_mv      = offset;
        comp_offset_mv = comparator_offset;
        noise_mv       = noise;
        state          = (seed == 0) ? 32'h9e3779b9 : seed;
    endtask

    // NOISE
    // A private xorshift generator keeps Icarus and Verilator on the same sequence.
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 1.0) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * 3.14159265358979 * uniform();
        return radius * $cos(angle);
    endfunction

    // HOLD
    // The code set at a rising edge is converted while CLK is low.
    always @(negedge clk)
        held_mv = offset_mv + real'(127 - 2 * int'(trim)) + (calm ? 1.0 : 0.0);

    // STROBE
    // The comparator decides early in the next high phase, so the logic sees
    // the vote on the second rising edge after the code was set.
    always @(posedge clk) begin
        real threshold;
        threshold = comp_offset_mv + ((noise_mv > 0.0) ? noise_mv * gaussian() : 0.0);
        #STROBE_DELAY comp = (held_mv > threshold);
    end

endmodule
