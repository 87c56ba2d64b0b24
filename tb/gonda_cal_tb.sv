// Self-checking bench for the offset search against the real-number model of the channel.
`timescale 1ns / 1ps

module gonda_cal_tb;

    localparam time PERIOD           = 1000ns;
    localparam int  CLOCK_LIMIT      = 23;            // 2 synchroniser edges and 7 steps of at most 3 votes
    localparam int  NOISELESS_CLOCKS = 16;            // every step decided by its first two votes
    localparam int  SYNC_CLOCKS      = 2;
    localparam int  TIMEOUT_CLOCKS   = 80;
    localparam int  HOLD_CLOCKS      = 10;            // watched after done
    localparam real RESIDUAL_LIMIT   = 1.0 + 1e-9;    // mV, half a trim step
    localparam int  NOISY_SEEDS      = 200;

    localparam int  REPORT_LIMIT     = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [6:0] trim;
    logic       calm;
    logic       done;
    logic       vote;
    real        cap_ff = 0.0;
    real        vh;

    gonda_cal dut (.clk(vote), .rst_n, .comp, .trim, .calm, .done);

    gonda_model channel (.clk, .trim, .calm, .cap_ff, .vh, .comp, .vote);

    always #(PERIOD / 2) clk = ~clk;

    int  cases                = 0;
    int  failures             = 0;
    int  max_cal_clocks       = 0;
    int  noiseless_max_clocks = 0;
    real noisy_worst_mv       = 0.0;

    // Icarus 13 returns 1 for $isunknown of any concatenation, so the outputs are
    // passed through a variable first.
    function automatic bit unknown(input logic [8:0] outputs);
        return $isunknown(outputs);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic report(input string message, input real offset_mv, input real comp_offset_mv);
        if (failures < REPORT_LIMIT)
            $display("fail: %s (offset %0.3f mV, comparator %0.3f mV, trim %b)",
                     message, offset_mv, comp_offset_mv, trim);
    endtask

    // MODEL SETTINGS
    // The model's design values put the output at offset + 127 - 2 * code mV, plus 1 mV in
    // calibration mode, and the detector's offset moves it to the wanted one.
    task automatic configure(input real offset_mv, input real comp_offset_mv, input bit noisy,
                             input int unsigned seed);
        channel.det_offset = 0.0;
        channel.det_offset = channel.beta
                           * (offset_mv * 1e-3 - (channel.held(0.0, 7'd64, 1'b0, 1'b0) - channel.vcm) - 1e-3);
        channel.comp_trip  = comp_offset_mv * 1e-3;
        channel.noise_on   = noisy;
        channel.reseed(seed);
    endtask

    // ONE CALIBRATION FROM RESET
    task automatic run_case(input real offset_mv, input real comp_offset_mv, input bit noisy,
                            input int unsigned seed, input bit check_residual,
                            output real residual_mv);
        int         clocks;
        bit         failed;
        logic [6:0] final_trim;
        string      reason;

        failed = 0;
        reason = "";
        configure(offset_mv, comp_offset_mv, noisy, seed);

        // Reset is asserted and released in the low phase, well away from either edge.
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        if (unknown({trim, calm, done}) || trim !== 7'b1000000 || calm !== 1'b1 || done !== 1'b0) begin
            failed = 1;
            reason = "wrong outputs in reset";
        end
        #(PERIOD / 4) rst_n = 1'b1;

        // SEARCH
        // The trim code is read at the VOTE edge itself, before the logic's update lands.
        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge vote);
            clocks++;
            if (clocks > SYNC_CLOCKS && channel.comp_code !== trim) begin
                failed = 1;
                reason = $sformatf("vote %0d converted at code %0d, trial code %0d", clocks,
                                   channel.comp_code, trim);
            end

            #1;
            if (unknown({trim, calm, done})) begin
                failed = 1;
                reason = "unknown output during search";
            end else if (calm !== !done) begin
                failed = 1;
                reason = "calm and done disagree";
            end
        end
        if (clocks > max_cal_clocks) max_cal_clocks = clocks;
        if (done !== 1'b1 || clocks > CLOCK_LIMIT) begin
            failed = 1;
            reason = $sformatf("done after %0d clocks", clocks);
        end

        // Without noise the conversions of a step give the same output, so its first two votes agree.
        if (!noisy) begin
            if (clocks > noiseless_max_clocks) noiseless_max_clocks = clocks;
            if (clocks != NOISELESS_CLOCKS) begin
                failed = 1;
                reason = $sformatf("noiseless calibration done after %0d clocks", clocks);
            end
        end

        // AFTER DONE
        final_trim = trim;
        repeat (HOLD_CLOCKS) begin
            @(posedge vote);
            #1;
            if (unknown({trim, calm, done}) || trim !== final_trim || calm !== 1'b0 || done !== 1'b1) begin
                failed = 1;
                reason = "outputs moved after done";
            end
        end

        residual_mv = (channel.held(0.0, final_trim, 1'b0, 1'b0) - channel.vcm - channel.comp_trip) * 1e3;
        if (check_residual && !(magnitude(residual_mv) <= RESIDUAL_LIMIT)) begin  // NaN fails too
            failed = 1;
            reason = $sformatf("residual %0.3f mV", residual_mv);
        end

        cases++;
        if (failed) begin
            report(reason, offset_mv, comp_offset_mv);
            failures++;
        end
    endtask

    initial begin
        real residual_mv;
        real offset_mv;
        int unsigned draw;

        // EVERY WHOLE MILLIVOLT
        for (int millivolts = -127; millivolts <= 127; millivolts++)
            run_case(real'(millivolts), 0.0, 1'b0, 1, 1, residual_mv);

        // FRACTIONAL OFFSETS
        for (int k = 0; k <= 100; k++)
            run_case(-126.8 + 2.53 * k, 0.0, 1'b0, 1, 1, residual_mv);

        // COMPARATOR OFFSET
        // The search settles on the comparator threshold, so the residual is taken from it.
        for (int k = -10; k <= 10; k++) begin
            run_case(12.0 * k + 0.3, 0.45, 1'b0, 1, 1, residual_mv);
            run_case(12.0 * k - 0.7, -0.45, 1'b0, 1, 1, residual_mv);
        end

        // VOTE NOISE
        // The model's own noise at its design values. The protocol is checked on every seed; the
        // residual is printed only, because the model bench holds it at each corner.
        for (int seed = 1; seed <= NOISY_SEEDS; seed++) begin
            draw = seed * 32'd2654435761;
            offset_mv = -120.0 + 240.0 * real'(draw >> 8) / 16777216.0;
            run_case(offset_mv, 0.0, 1'b1, seed, 0, residual_mv);
            if (magnitude(residual_mv) > noisy_worst_mv) noisy_worst_mv = magnitude(residual_mv);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("max_cal_clocks = %0d", max_cal_clocks);
        $display("noiseless_cal_clocks_max = %0d", noiseless_max_clocks);
        $display("noisy_worst_residual_mv = %0.3f", noisy_worst_mv);
        $display("bench_complete = 1");
        $finish;
    end

endmodule
