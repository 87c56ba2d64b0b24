// Real-number model of the channel: one conversion a clock, and the comparator's vote in calibration.
`timescale 1ns / 1ps

module gonda_model (
    input  logic       clk,
    input  logic [6:0] trim,
    input  logic       calm,
    input  real        cap_ff,   // sensor dC
    output real        vh,       // held output
    output logic       comp,
    output logic       vote      // clocks the logic inside PH1, after the comparator has decided
);

    localparam time STROBE_DELAY = 30ns;  // comparator decision after PH1 rises
    localparam time VOTE_DELAY   = 45ns;  // logic clock after PH1 rises

    logic [6:0] held_code;                // trim code of the last conversion
    logic [6:0] comp_code;                // trim code of the conversion that comp decided

    // PARAMETERS
    // Defaults are the design values at typical. The model bench reads every one of them from
    // block runs at its corner and passes them as plusargs of the same names.
    real vcm          = 0.8;       // V
    real out_ref      = 0.799;     // VO at the virtual-ground crossing, 0 fF, code 64, V
    real cal_ref      = 0.800;     // the same in calibration mode
    real gain         = -2.0e-3;   // V/fF
    real cf_pf        = 1.0;       // feedback capacitance that the gain implies
    real beta         = 0.17;      // Cf/C_X
    real bit_fc [7]   = '{2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0};  // charge of a set bit against a clear one
    real calm_fc      = -1.0;      // charge of the calibration unit
    real level [3]    = '{0.4, 0.8, 1.2};     // VO of the three measured conversions, V
    real slope [3]    = '{0.5e-3, 0.5e-3, 0.5e-3};  // fine ramp, V/ns
    real delay [3]    = '{12.0, 12.0, 12.0};  // virtual-ground crossing to S open, ns
    real pedestal [3] = '{0.0, 0.0, 0.0};     // VH less the fine ramp's line at S open, V
    real cal_slope    = 0.5e-3;
    real cal_delay    = 12.0;
    real cal_pedestal = 0.0;
    real det_offset   = 0.0;       // detector offset at X beyond the one in the measured delay, V
    real comp_trip    = 0.0;       // comparator trip point less VCM, at VH, V
    real reset_noise  = 160e-6;    // rms at VO: kT/C of X
    real hold_noise   = 65e-6;     // rms at VH: sampling onto the hold capacitor
    real det_noise    = 410e-6;    // rms at VO: detector
    real other_noise  = 150e-6;    // rms at VO: plates, references and I2
    real comp_noise   = 300e-6;    // rms at VH: comparator
    bit  noise_on     = 1'b0;
    int unsigned state = 32'h9e3779b9;

    initial begin
        int seed;
        vcm = setting("vcm", vcm);
        out_ref = setting("out_ref", out_ref);
        cal_ref = setting("cal_ref", cal_ref);
        gain = setting("gain", gain);
        cf_pf = setting("cf_pf", cf_pf);
        beta = setting("beta", beta);
        for (int i = 0; i < 7; i++) bit_fc[i] = setting($sformatf("bit%0d_fc", i), bit_fc[i]);
        calm_fc = setting("calm_fc", calm_fc);
        for (int i = 0; i < 3; i++) begin
            level[i] = setting($sformatf("level%0d", i), level[i]);
            slope[i] = setting($sformatf("slope%0d", i), slope[i]);
            delay[i] = setting($sformatf("delay%0d", i), delay[i]);
            pedestal[i] = setting($sformatf("pedestal%0d", i), pedestal[i]);
        end
        cal_slope = setting("cal_slope", cal_slope);
        cal_delay = setting("cal_delay", cal_delay);
        cal_pedestal = setting("cal_pedestal", cal_pedestal);
        det_offset = setting("det_offset", det_offset);
        comp_trip = setting("comp_trip", comp_trip);
        reset_noise = setting("reset_noise", reset_noise);
        hold_noise = setting("hold_noise", hold_noise);
        det_noise = setting("det_noise", det_noise);
        other_noise = setting("other_noise", other_noise);
        comp_noise = setting("comp_noise", comp_noise);
        if ($value$plusargs("noise_on=%d", seed)) noise_on = (seed != 0);
        if ($value$plusargs("seed=%d", seed)) reseed(seed);
        vh   = vcm;
        comp = 1'b0;
        vote = 1'b0;
    end

    // Each value is returned, because an array element passed to a task's inout comes back as zero
    // in Verilator 5.
    function automatic real setting(input string name, input real value);
        real given;
        return $value$plusargs({name, "=%f"}, given) ? given : value;
    endfunction

    task automatic reseed(input int unsigned seed);
        state = (seed == 0) ? 32'h9e3779b9 : seed;
    endtask

    // NOISE
    // A private xorshift generator keeps Icarus and Verilator on the same sequence.
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 1.0) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real rms, input bit enable);
        real radius, angle;
        if (!enable || rms == 0.0) return 0.0;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * 3.14159265358979 * uniform();
        return rms * radius * $cos(angle);
    endfunction

    // Quadratic through the three measured levels.
    function automatic real through(input real x, input real y0, input real y1, input real y2);
        real w0, w1, w2;
        w0 = (x - level[1]) * (x - level[2]) / ((level[0] - level[1]) * (level[0] - level[2]));
        w1 = (x - level[0]) * (x - level[2]) / ((level[1] - level[0]) * (level[1] - level[2]));
        w2 = (x - level[0]) * (x - level[1]) / ((level[2] - level[0]) * (level[2] - level[1]));
        return w0 * y0 + w1 * y1 + w2 * y2;
    endfunction

    // CHARGE TRANSFER
    // Trim bits add their charge at X, which the loop returns through Cf, so a set bit moves VO
    // by -q/Cf against a clear one. Code 64 is where the reference outputs were measured.
    function automatic real trim_shift(input logic [6:0] code);
        real charge_fc;
        charge_fc = 0.0;
        for (int i = 0; i < 7; i++)
            if (code[i]) charge_fc += bit_fc[i];
        return -(charge_fc - bit_fc[6]) / cf_pf * 1e-3;
    endfunction

    function automatic real half_step();
        return -calm_fc / cf_pf * 1e-3;
    endfunction

    // The virtual-ground crossing sits where X meets the detector's trip point. The detector and
    // S then take `delay` to open the switch while the fine ramp runs on, and the S edge adds its
    // pedestal.
    function automatic real held(input real dc_ff, input logic [6:0] code, input logic cal_mode,
                                 input bit noisy);
        real crossing, overshoot, lift, noise;
        crossing = (cal_mode ? cal_ref : out_ref + gain * dc_ff) + trim_shift(code)
                 + det_offset / beta + gaussian(reset_noise, noisy);
        if (cal_mode) begin
            overshoot = cal_slope * cal_delay;
            lift      = cal_pedestal;
        end else begin
            overshoot = through(crossing, slope[0] * delay[0], slope[1] * delay[1], slope[2] * delay[2]);
            lift      = through(crossing, pedestal[0], pedestal[1], pedestal[2]);
        end
        noise = gaussian(det_noise, noisy) + gaussian(other_noise, noisy) + gaussian(hold_noise, noisy);
        return crossing - overshoot + lift + noise;
    endfunction

    // CONVERSION IN PH2
    // The plates take the code at the start of PH2. The logic writes trim only on VOTE, which is
    // inside PH1, so this edge never shares a time step with a new code.
    always @(negedge clk) begin
        held_code = trim;
        vh = held(cap_ff, trim, calm, noise_on);
    end

    // COMPARATOR
    // The comparator strobes early in PH1 on the level held in the PH2 before.
    always @(posedge clk) begin
        real threshold;
        threshold = vcm + comp_trip + gaussian(comp_noise, noise_on);
        #STROBE_DELAY;
        comp      = (vh > threshold);
        comp_code = held_code;
    end

    // VOTE
    always @(posedge clk)
        #VOTE_DELAY vote = 1'b1;

    always @(negedge clk)
        vote = 1'b0;

endmodule
