// Calibrations and conversions on the model at one corner's parameters, and its long records.
`timescale 1ns / 1ps

module gonda_model_tb;

    localparam time PERIOD         = 1000ns;
    localparam int  TIMEOUT_CLOCKS = 80;
    localparam int  NOISY_SEEDS    = 200;
    localparam int  RANGE_CODES    = 127;           // nulling codes 0 to 126
    localparam int  RANGE_PHASES   = 2;             // positions a nulling code
    localparam int  RANGE_SEEDS    = 67;            // calibrations a position
    localparam real GOLDEN         = 0.6180339887;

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
        search(clocks, code);
    endtask

    // The reset pulse falls right after the VOTE edge that raised DONE and ends before the next
    // one, so calibrations follow back to back. The logic's reset is asynchronous and every PH2
    // until the first vote converts at the reset code, so the search is the same as after a long
    // reset.
    task automatic recalibrate(output int clocks, output logic [6:0] code);
        cap_ff = 0.0;
        #1 rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        search(clocks, code);
    endtask

    // SEARCH FROM RESET RELEASE
    task automatic search(output int clocks, output logic [6:0] code);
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

    // OFFSETS ACROSS THE TRIM RANGE
    // An offset is placed at X, referred to VO, so that the noiseless search ends at code n with
    // the trial of n sitting p steps above the comparator's trip and that of n + 1 sitting 1 - p
    // steps below it. The phase p comes from the golden-ratio sequence, which spreads it evenly
    // along the range.
    task automatic offset_range(input int seeds, input bit listing);
        real        base, phase, placed, offset, worst_offset, worst_phase, worst_placed;
        real        above [RANGE_CODES + 1];
        real        placed_min, placed_max, noiseless_worst;
        int         positions, calibrations, clocks, max_clocks, lost, over_1mv, over_2mv, off_code;
        int         nulling, wrong_bit, worst_position, worst_nulling, worst_wrong_bit, worst_seed;
        int         seed;
        logic [6:0] nominal, code, worst_code;

        base = channel.det_offset;
        for (int c = 0; c <= RANGE_CODES; c++)
            above[c] = channel.held(0.0, 7'(c), 1'b1, 1'b0) - channel.vcm - channel.comp_trip;

        positions       = RANGE_CODES * RANGE_PHASES;
        calibrations    = 0;
        max_clocks      = 0;
        lost            = 0;
        over_1mv        = 0;
        over_2mv        = 0;
        off_code        = 0;
        worst_offset    = -1.0;
        noiseless_worst = 0.0;
        placed_min      = 1.0;
        placed_max      = -1.0;
        for (int position = 0; position < positions; position++) begin
            nulling = position / RANGE_PHASES;
            phase   = 0.5 + GOLDEN * position;
            phase   = phase - $floor(phase);
            placed  = -((1.0 - phase) * above[nulling] + phase * above[nulling + 1]);
            channel.det_offset = base + placed * channel.beta;
            if (placed < placed_min) placed_min = placed;
            if (placed > placed_max) placed_max = placed;

            // NOISELESS SEARCH AT THE POSITION
            channel.noise_on = 1'b0;
            recalibrate(clocks, nominal);
            if (done !== 1'b1 || int'(nominal) !== nulling) begin
                $display("fail: the noiseless search at position %0d ended at code %0d, not %0d",
                         position, nominal, nulling);
                $finish;
            end
            offset = channel.held(0.0, nominal, 1'b0, 1'b0) - channel.vcm;
            if (magnitude(offset) > noiseless_worst) noiseless_worst = magnitude(offset);

            // NOISY SEARCHES AT THE POSITION
            channel.noise_on = 1'b1;
            for (int k = 0; k < seeds; k++) begin
                seed = NOISY_SEEDS + 1 + position * seeds + k;
                channel.reseed(seed);
                recalibrate(clocks, code);
                calibrations++;
                if (done !== 1'b1) lost++;
                if (clocks > max_clocks) max_clocks = clocks;
                offset = channel.held(0.0, code, 1'b0, 1'b0) - channel.vcm;
                if (offset != offset) begin
                    $display("fail: the model's output is not a number (seed %0d)", seed);
                    $finish;
                end

                // The highest bit that differs from the noiseless code is the first wrong decision.
                wrong_bit = -1;
                for (int i = 0; i < 7; i++)
                    if (code[i] != nominal[i]) wrong_bit = i;
                if (wrong_bit >= 0) off_code++;
                if (magnitude(offset) > 1e-3) over_1mv++;
                if (magnitude(offset) > 2e-3) over_2mv++;
                if (magnitude(offset) > worst_offset) begin
                    worst_offset    = magnitude(offset);
                    worst_position  = position;
                    worst_nulling   = nulling;
                    worst_phase     = phase;
                    worst_placed    = placed;
                    worst_code      = code;
                    worst_wrong_bit = wrong_bit;
                    worst_seed      = seed;
                end
                if (listing)
                    $display("position %0d nulling %0d phase %0.4f placed_mv %0.4f seed %0d code %0d clocks %0d done %0d wrong_bit %0d offset_mv %0.4f",
                             position, nulling, phase, placed * 1e3, seed, code, clocks, done,
                             wrong_bit, offset * 1e3);
            end
        end
        channel.det_offset = base;

        $display("range_positions = %0d", positions);
        $display("range_calibrations = %0d", calibrations);
        $display("range_placed_min_mv = %0.4f", placed_min * 1e3);
        $display("range_placed_max_mv = %0.4f", placed_max * 1e3);
        $display("range_noiseless_worst_offset_mv = %0.4f", noiseless_worst * 1e3);
        $display("range_not_done = %0d", lost);
        $display("range_max_cal_clocks = %0d", max_clocks);
        $display("range_worst_offset_mv = %0.4f", worst_offset * 1e3);
        $display("range_over_1mv_pct = %0.4f", 100.0 * over_1mv / calibrations);
        $display("range_over_2mv_pct = %0.4f", 100.0 * over_2mv / calibrations);
        $display("range_off_code_pct = %0.4f", 100.0 * off_code / calibrations);
        $display("range_worst_position = %0d", worst_position);
        $display("range_worst_nulling_code = %0d", worst_nulling);
        $display("range_worst_phase = %0.4f", worst_phase);
        $display("range_worst_placed_mv = %0.4f", worst_placed * 1e3);
        $display("range_worst_code = %0d", worst_code);
        $display("range_worst_wrong_bit = %0d", worst_wrong_bit);
        $display("range_worst_seed = %0d", worst_seed);
    endtask

    initial begin
        string      mode;
        int         clocks, points, cycles, seeds, seed, range_seeds;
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
        if (!$value$plusargs("range_seeds=%d", range_seeds)) range_seeds = RANGE_SEEDS;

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

            offset_range(range_seeds, 1'b0);
        end

        // OFFSETS ACROSS THE TRIM RANGE, ONE LINE A CALIBRATION
        if (mode == "range") begin
            // rst_n starts low, so it is raised first to give the first reset pulse its falling edge.
            rst_n = 1'b1;
            offset_range(range_seeds, 1'b1);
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
