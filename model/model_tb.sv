// Calibrations and conversions on the model at one corner's parameters, and its long records.
`timescale 1ns / 1ps

module gonda_model_tb;

    localparam time PERIOD         = 1000ns;
    localparam int  TIMEOUT_CLOCKS = 80;
    localparam int  NOISY_SEEDS    = 200;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [6:0] trim;
    logic       calm;
    logic       done;
    logic       vote;
    real        cap_ff = 0.0;
    real        vh;
    bit         trace  = 1'b0;  // print every vote of a calibration

    gonda_cal dut (.clk(vote), .rst_n, .comp, .trim, .calm, .done);

    gonda_model channel (.clk, .trim, .calm, .cap_ff, .vh, .comp, .vote);

    always #(PERIOD / 2) clk = ~clk;

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // ONE CALIBRATION FROM RESET
    task automatic calibrate(output int clocks, output logic [6:0] code);
        cap_ff = 0.0;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge vote);
            if (trace)
                $display("vote %0d code %0d comp %0d vh %0.9f", clocks + 1, channel.comp_code, comp, vh);
            #1;
            clocks++;
        end
        code = trim;
    endtask

    // One conversion a clock: dC is set in PH1 and VH read after the PH2 that follows.
    task automatic convert(input real dc_ff, output real held);
        @(posedge clk);
        #10 cap_ff = dc_ff;
        @(negedge clk);
        #1 held = vh;
    endtask

    initial begin
        string      mode;
        int         clocks, points, cycles, seeds, seed;
        real        point;
        int         max_clocks;
        int         lost;
        logic [6:0] code;
        real        held [3];
        real        residual, offset;
        real        worst_residual, worst_offset, sum_offset, sum_square;

        if (!$value$plusargs("mode=%s", mode)) mode = "bench";
        if (!$value$plusargs("points=%d", points)) points = 1001;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 127;
        if (!$value$plusargs("seeds=%d", seeds)) seeds = 1000;
        if (!$value$plusargs("seed=%d", seed)) seed = 0;

        if (mode == "bench") begin
            // NOISELESS SEARCH
            channel.noise_on = 1'b0;
            calibrate(clocks, code);
            if (done !== 1'b1) begin
                $display("fail: noiseless calibration not done after %0d clocks", clocks);
                $finish;
            end
            if (channel.held(0.0, code, 1'b0, 1'b0) != channel.held(0.0, code, 1'b0, 1'b0)) begin
                $display("fail: the model's output is not a number");
                $finish;
            end
            $display("model_code = %0d", code);
            $display("model_cal_clocks = %0d", clocks);

            // CONVERSIONS AT THAT CODE
            for (int k = 0; k < 3; k++) begin
                cap_ff = -200.0 + 200.0 * k;
                @(negedge clk);
                #1 held[k] = vh;
            end
            $display("model_vh_m200_v = %0.7f", held[0]);
            $display("model_vh_0_v = %0.7f", held[1]);
            $display("model_vh_p200_v = %0.7f", held[2]);
            $display("model_offset_mv = %0.4f", (held[1] - channel.vcm) * 1e3);

            // NOISY SEARCHES
            // Each seeded calibration is judged on the model's noiseless output at its final code.
            channel.noise_on = 1'b1;
            max_clocks     = 0;
            lost           = 0;
            worst_residual = 0.0;
            worst_offset   = 0.0;
            sum_offset     = 0.0;
            sum_square     = 0.0;
            for (int seed = 1; seed <= NOISY_SEEDS; seed++) begin
                channel.reseed(seed);
                calibrate(clocks, code);
                if (done !== 1'b1) lost++;
                if (clocks > max_clocks) max_clocks = clocks;
                residual = channel.held(0.0, code, 1'b1, 1'b0) - channel.vcm - channel.comp_trip
                         - channel.half_step();
                offset   = channel.held(0.0, code, 1'b0, 1'b0) - channel.vcm;
                if (residual != residual || offset != offset) begin
                    $display("fail: the model's output is not a number (seed %0d)", seed);
                    $finish;
                end
                if (magnitude(residual) > worst_residual) worst_residual = magnitude(residual);
                if (magnitude(offset) > worst_offset) worst_offset = magnitude(offset);
                sum_offset += offset;
                sum_square += offset * offset;
            end
            $display("noisy_seeds = %0d", NOISY_SEEDS);
            $display("noisy_not_done = %0d", lost);
            $display("noisy_max_cal_clocks = %0d", max_clocks);
            $display("noisy_worst_residual_mv = %0.4f", worst_residual * 1e3);
            $display("noisy_worst_offset_mv = %0.4f", worst_offset * 1e3);
            $display("noisy_mean_offset_mv = %0.4f", sum_offset / NOISY_SEEDS * 1e3);
            $display("noisy_rms_offset_mv = %0.4f", $sqrt(sum_square / NOISY_SEEDS) * 1e3);
        end

        // FINE SWEEP, NOISE OFF
        if (mode == "sweep") begin
            channel.noise_on = 1'b0;
            calibrate(clocks, code);
            $display("code %0d clocks %0d", trim, clocks);
            for (int k = 0; k < points; k++) begin
                convert(-200.0 + 400.0 * k / (points - 1), point);
                $display("point %0.6f %0.9f", cap_ff, point);
            end
        end

        // SINE AT FULL SCALE, NOISE ON
        // A whole number of cycles in the record keeps every bin clean without a window.
        if (mode == "spectrum") begin
            channel.noise_on = 1'b0;
            calibrate(clocks, code);
            $display("code %0d clocks %0d", trim, clocks);
            channel.noise_on = 1'b1;
            channel.reseed(1);
            for (int k = 0; k < points; k++) begin
                convert(200.0 * $sin(2.0 * 3.14159265358979 * cycles * k / points), point);
                $display("point %0.6f %0.9f", cap_ff, point);
            end
        end

        // ONE CALIBRATION, VOTE BY VOTE
        // Seed 0 is the noiseless search.
        if (mode == "trace") begin
            channel.noise_on = (seed != 0);
            if (seed != 0) channel.reseed(seed);
            trace = 1'b1;
            calibrate(clocks, code);
            trace = 1'b0;
            $display("code %0d clocks %0d done %0d offset %0.9f", code, clocks, done,
                     channel.held(0.0, code, 1'b0, 1'b0) - channel.vcm);
        end

        // SEEDED CALIBRATIONS, NOISY VOTES
        if (mode == "offsets") begin
            channel.noise_on = 1'b1;
            for (int seed = 1; seed <= seeds; seed++) begin
                channel.reseed(seed);
                calibrate(clocks, code);
                $display("seed %0d code %0d clocks %0d done %0d offset %0.9f", seed, trim, clocks,
                         done, channel.held(0.0, trim, 1'b0, 1'b0) - channel.vcm);
            end
        end

        $display("bench_complete = 1");
        $finish;
    end

endmodule
