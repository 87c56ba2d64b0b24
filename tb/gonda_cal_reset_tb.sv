// Reset test: unknown and random inputs before reset, known outputs after it.
`timescale 1ns / 1ps

module gonda_cal_reset_tb;

    localparam time PERIOD       = 1000ns;
    localparam int  WATCH_CLOCKS = 60;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp  = 1'bx;
    logic [6:0] trim;
    logic       calm;
    logic       done;

    gonda_cal dut (.clk, .rst_n, .comp, .trim, .calm, .done);

    bit          unknown_trim = 0;
    bit          unknown_calm = 0;
    bit          unknown_done = 0;
    int          seed         = 20011;

    // Icarus 13 returns 1 for $isunknown of any concatenation, so each output is
    // checked on its own.
    task automatic check_outputs();
        if ($isunknown(trim)) unknown_trim = 1;
        if ($isunknown(calm)) unknown_calm = 1;
        if ($isunknown(done)) unknown_done = 1;
    endtask

    function automatic logic random_or_unknown();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'bx;
            1:       return 1'bz;
            2:       return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    task automatic clock_cycle(input bit known_comp);
        comp = known_comp ? 1'($random(seed)) : random_or_unknown();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    task automatic watch(input int clocks);
        repeat (clocks) begin
            clock_cycle(1);
            check_outputs();
        end
    endtask

    initial begin
        // POWER-UP
        // Clock and reset float, then toggle at random with an unknown comparator.
        #(PERIOD);
        repeat (8) begin
            clk   = random_or_unknown();
            rst_n = random_or_unknown();
            comp  = random_or_unknown();
            #(PERIOD / 2);
        end
        clk = 1'b0;
        repeat (4) clock_cycle(0);

        // RESET WITH THE CLOCK STOPPED
        rst_n = 1'b0;
        #(PERIOD / 4);
        check_outputs();

        // RESET WITH THE CLOCK RUNNING
        repeat (4) begin
            clock_cycle(0);
            check_outputs();
        end

        // RELEASE BETWEEN EDGES
        #(PERIOD / 4) rst_n = 1'b1;
        watch(WATCH_CLOCKS);

        // SECOND RESET IN MID SEARCH
        rst_n = 1'b0;
        #(PERIOD / 4);
        check_outputs();
        repeat (2) begin
            clock_cycle(0);
            check_outputs();
        end
        #(PERIOD / 4) rst_n = 1'b1;
        watch(WATCH_CLOCKS);

        $display("reset_unknown_outputs = %0d", unknown_trim + unknown_calm + unknown_done);
        $display("bench_complete = 1");
        $finish;
    end

endmodule
