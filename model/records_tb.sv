// Long records on the model: a fine sweep, a sine for the spectrum, and many seeded calibrations.
`timescale 1ns / 1ps

module gonda_records_tb;

    localparam time PERIOD         = 1000ns;
    localparam int  TIMEOUT_CLOCKS = 80;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [6:0] trim;
    logic       calm;
    logic       done;
    real        cap_ff = 0.0;
    real        vh;

    gonda_cal dut (.clk, .rst_n, .comp, .trim, .calm, .done);

    gonda_model channel (.clk, .trim, .calm, .cap_ff, .vh, .comp);

    always #(PERIOD / 2) clk = ~clk;

    task automatic calibrate(output int clocks);
        cap_ff = 0.0;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks++;
        end
    endtask

    // One conversion a clock: dC is set in PH1 and VH read after the PH2 that follows.
    task automatic convert(input real dc_ff, output real held);
        @(posedge clk);
        #10 cap_ff = dc_ff;
        @(negedge clk);
        #1 held = vh;
    endtask

    initial begin
        string mode;
        int    clocks, points, cycles, seeds;
        real   held;

        if (!$value$plusargs("mode=%s", mode)) mode = "sweep";
        if (!$value$plusargs("points=%d", points)) points = 1001;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 127;
        if (!$value$plusargs("seeds=%d", seeds)) seeds = 1000;

        // FINE SWEEP, NOISE OFF
        if (mode == "sweep") begin
            channel.noise_on = 1'b0;
            calibrate(clocks);
            $display("code %0d clocks %0d", trim, clocks);
            for (int k = 0; k < points; k++) begin
                convert(-200.0 + 400.0 * k / (points - 1), held);
                $display("point %0.6f %0.9f", cap_ff, held);
            end
        end

        // SINE AT FULL SCALE, NOISE ON
        // A whole number of cycles in the record keeps every bin clean without a window.
        if (mode == "spectrum") begin
            channel.noise_on = 1'b0;
            calibrate(clocks);
            $display("code %0d clocks %0d", trim, clocks);
            channel.noise_on = 1'b1;
            channel.reseed(1);
            for (int k = 0; k < points; k++) begin
                convert(200.0 * $sin(2.0 * 3.14159265358979 * cycles * k / points), held);
                $display("point %0.6f %0.9f", cap_ff, held);
            end
        end

        // SEEDED CALIBRATIONS, NOISY VOTES
        if (mode == "offsets") begin
            channel.noise_on = 1'b1;
            for (int seed = 1; seed <= seeds; seed++) begin
                channel.reseed(seed);
                calibrate(clocks);
                $display("seed %0d code %0d clocks %0d done %0d offset %0.9f", seed, trim, clocks,
                         done, channel.held(0.0, trim, 1'b0, 1'b0) - channel.vcm);
            end
        end

        $display("records_complete = 1");
        $finish;
    end

endmodule
