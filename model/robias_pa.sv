// =============================================================================
// robias_pa.sv    real-number model of the robias driver
// =============================================================================
// Baseband I and Q are in sqrt(W): in_i**2 + in_q**2 is the available power
// of the 50 ohm source, out_i**2 + out_q**2 the power into the 50 ohm load.
// Parameters come from model/params/CORNER.svh, written by the model bench.

`timescale 1ns / 1ps

module robias_pa #(
    // AM-AM, Rapp
    parameter real GAIN          = 7.9,     // small-signal voltage gain
    parameter real SAT           = 0.134,   // saturated output, sqrt(W)
    parameter real SMOOTH        = 2.0,     // Rapp p

    // class-A bias sag with input power
    parameter real BIAS_SAG      = 0.0,     // relative fall at full sag
    parameter real SAG_LEVEL     = 0.01,    // input at half sag, sqrt(W)

    // AM-PM, Saleh, on the drive normalised to saturation
    parameter real PHASE         = 0.0,     // insertion phase, deg
    parameter real PM_ALPHA      = 0.0,     // deg
    parameter real PM_BETA       = 1.0,

    // collector current without injection
    parameter real ICC_IDLE      = 6.0e-3,  // A
    parameter real ICC_SLOPE     = 0.8,     // A per A of output current
    parameter real ICC_ORDER     = 2.0,

    // bias shift: lag, detector, threshold, gain and range of the injection
    parameter real LAG           = 20.0e-9, // s
    parameter real DET_GAIN      = 8.5,     // V per sqrt(W), well above the knee
    parameter real DET_KNEE      = 0.05,    // V, where the square law turns linear
    parameter real INJ_THRESHOLD = 0.008,   // detector difference, V
    parameter real INJ_GAIN      = 3.4e-3,  // A/V
    parameter real INJ_RANGE     = 1.0e-3,  // A at inj_rng 2
    parameter real GAIN_INJ      = 1.9e3,   // relative gain rise per A
    parameter real SAT_INJ       = 0.3e3,   // relative saturation rise per A
    parameter real ICC_INJ       = 8.0      // collector current per A injected
) (
    input  wire        clk,               // baseband sample clock
    input  wire        enable,            // supplies up and calibration done
    input  wire        inj_en,
    input  wire [1:0]  inj_rng,
    input  real        in_i,
    input  real        in_q,
    output real        out_i,
    output real        out_q,
    output real        icc,               // mean collector current, A
    output real        inj                // current injected into the replica, A
);

    localparam real LOAD = 50.0;
    localparam real DEG  = 3.14159265358979 / 180.0;

    real envelope = 0.0;
    real last     = -1.0;

    // -------------------------------------------------------------------------
    // Curves
    // -------------------------------------------------------------------------
    function automatic real rapp(input real drive, input real saturation);
        real ratio;
        ratio = drive / saturation;
        return drive / ((1.0 + ratio ** (2.0 * SMOOTH)) ** (1.0 / (2.0 * SMOOTH)));
    endfunction

    function automatic real saleh(input real ratio);
        return PM_ALPHA * ratio * ratio / (1.0 + PM_BETA * ratio * ratio);
    endfunction

    // Written as swing^2 / (sqrt(knee^2 + swing^2) + knee), which equals
    // sqrt(knee^2 + swing^2) - knee but keeps its digits far below the knee.
    function automatic real detector(input real level);
        real swing;
        swing = DET_GAIN * level;
        if (swing == 0.0)
            return 0.0;
        return swing * swing / ($sqrt(DET_KNEE * DET_KNEE + swing * swing) + DET_KNEE);
    endfunction

    // The range scales with the vtoi tail, in units of 100 uA: one, plus one
    // for inj_rng[0] and two for inj_rng[1]. The fit is made at inj_rng 2.
    function automatic real injection(input real level, input [1:0] range_bits);
        real top, over;
        top  = INJ_RANGE * (1.0 + range_bits[0] + 2.0 * range_bits[1]) / 3.0;
        over = detector(level) - INJ_THRESHOLD;
        if (over <= 0.0)
            return 0.0;
        return top * tanh(INJ_GAIN * over / top);
    endfunction

    // A series below 1e-3, where exp(2 x) - 1 would lose the digits.
    function automatic real tanh(input real value);
        real twice;
        if (value > 20.0)
            return 1.0;
        if (value < 1.0e-3)
            return value * (1.0 - value * value / 3.0);
        twice = $exp(2.0 * value);
        return (twice - 1.0) / (twice + 1.0);
    endfunction

    // Bias against the idle bias. A negative BIAS_SAG is a bias that rises
    // with drive, as at fast_cold.
    function automatic real stage_bias(input real level, input real current);
        real power;
        power = level * level;
        return 1.0 - BIAS_SAG * power / (power + SAG_LEVEL * SAG_LEVEL) + GAIN_INJ * current;
    endfunction

    // -------------------------------------------------------------------------
    // One sample
    // -------------------------------------------------------------------------
    always @(posedge clk) begin : sample
        real now, step, amplitude, current, gain, saturation, drive, output_level;
        real ratio, phase, angle, self_bias;

        now = $realtime * 1.0e-9;
        step = (last < 0.0) ? 0.0 : now - last;
        last = now;

        amplitude = $sqrt(in_i * in_i + in_q * in_q);

        if (!enable) begin
            envelope = 0.0;
            out_i <= 0.0;
            out_q <= 0.0;
            icc   <= 0.0;
            inj   <= 0.0;
        end else begin
            // lagged envelope
            envelope = envelope + (1.0 - $exp(-step / LAG)) * (amplitude - envelope);
            current = inj_en ? injection(envelope, inj_rng) : 0.0;

            // The sag takes the present amplitude, not the lagged envelope,
            // because the stage's own sag settles within about 12 ns.
            gain = GAIN * stage_bias(amplitude, current);
            saturation = SAT * (1.0 + SAT_INJ * current);
            drive = gain * amplitude;
            output_level = rapp(drive, saturation);
            ratio = drive / saturation;
            phase = (PHASE + saleh(ratio)) * DEG;
            angle = (amplitude > 0.0) ? $atan2(in_q, in_i) : 0.0;

            // collector current from the output current and the injection
            self_bias = ((ICC_IDLE ** ICC_ORDER)
                         + ((ICC_SLOPE * output_level * $sqrt(2.0 / LOAD)) ** ICC_ORDER))
                        ** (1.0 / ICC_ORDER);

            out_i <= output_level * $cos(angle + phase);
            out_q <= output_level * $sin(angle + phase);
            icc   <= self_bias + ICC_INJ * current;
            inj   <= current;
        end
    end

endmodule
