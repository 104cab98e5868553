`timescale 1ns/1ps

// Real-number model of the converter around the control logic. vc is the held voltage
// on the 40 pF capacitor above vcm; each pulse maps it as
//   U(n+1) = xi(U) * (U(n) + Vd) - Vd + eps,   Vd = Vf - Vt,   eps = (Q - I_leak * T) / C
// and decision k compares vf = U(k) + Vf with the input.
module julmon_model #(
    parameter real U0 = 1.12,
    parameter real C_ACC = 40e-12,
    parameter real T_CLK = 500e-9,

    // per-pulse ratio at U0, and the sink ratio at 100 mV and 10 mV over its value at U0
    parameter real XI_FINE = 0.98416,
    parameter real XI_FAST = 0.93616,
    parameter real BEND_FINE_100M = 1.0,
    parameter real BEND_FINE_10M = 1.0,
    parameter real BEND_FAST_100M = 1.0,
    parameter real BEND_FAST_10M = 1.0,

    // follower vf - vc, transducer in - src, comparator vin - vf at its trip (V)
    parameter real VOS_FOLLOWER = 0.0,
    parameter real VOS_TRANSDUCER = 0.0,
    parameter real VOS_COMPARATOR = 0.0,
    parameter real VN_COMPARATOR = 0.0,

    // net charge onto vc a pulse (C) and leakage out of vc (A)
    parameter real Q_FINE = 0.0,
    parameter real Q_FAST = 0.0,
    parameter real I_LEAK = 0.0,

    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  real        vin,
    output logic [9:0] code,
    output logic       code_fast,
    output logic       valid,
    output logic       over,
    output logic       under,
    output real        vc,
    output real        count
);

    logic pre, run, fast;
    logic cmp = 1'b0;

    julmon_ctrl ctrl (
        .clk, .rst_n, .mode, .cmp, .pre, .run, .fast,
        .code, .code_fast, .valid, .over, .under
    );

    // sink ratio taken linear in ln U between 10 mV, 100 mV and U0, flat outside
    function automatic real bend(input real level, input logic fast_mode);
        real b10, b100, x;
        b10  = fast_mode ? BEND_FAST_10M : BEND_FINE_10M;
        b100 = fast_mode ? BEND_FAST_100M : BEND_FINE_100M;
        if (level <= 0.01)
            return b10;
        if (level >= U0)
            return 1.0;
        x = $ln(level);
        if (x < $ln(0.1))
            return b10 + (b100 - b10) * (x - $ln(0.01)) / ($ln(0.1) - $ln(0.01));
        return b100 + (1.0 - b100) * (x - $ln(0.1)) / ($ln(U0) - $ln(0.1));
    endfunction

    function automatic real pulse(input real level, input logic fast_mode);
        real xi, drive;
        drive = VOS_FOLLOWER - VOS_TRANSDUCER;
        xi = $exp($ln(fast_mode ? XI_FAST : XI_FINE) * bend(level + drive, fast_mode));
        return xi * (level + drive) - drive + (fast_mode ? Q_FAST : Q_FINE) / C_ACC;
    endfunction

    integer seed = SEED;
    logic   precharging = 1'b0;
    logic   pulsing = 1'b0;
    integer decision = 0;
    real    held_before;
    real    noise;
    logic   trip;
    logic   latched = 1'b0;

    initial begin
        vc = 0.01;
        count = 0.0;
        held_before = U0;
    end

    // SW0 settles vc on U0 in the precharge half; decision k follows at the rising edge
    always @(posedge clk) begin
        if (precharging) begin
            vc = U0;
            decision = 0;
        end else begin
            decision = decision + 1;
        end
        precharging = 1'b0;

        noise = VN_COMPARATOR * $dist_normal(seed, 0, 1000000) / 1.0e6;
        trip = vin - (vc + VOS_FOLLOWER) - noise > VOS_COMPARATOR;
        cmp <= #1 trip;

        // unrounded count: where the input lies between the two held levels about the
        // noiseless crossing, in ln, taken at that crossing or at an earlier noisy trip
        if (decision == 0) begin
            count = 0.0;
            latched = 1'b0;
        end else if (!latched && (trip || vin - (vc + VOS_FOLLOWER) > VOS_COMPARATOR)) begin
            count = decision - 1 + $ln((held_before + VOS_FOLLOWER + VOS_COMPARATOR) / vin)
                  / $ln((held_before + VOS_FOLLOWER + VOS_COMPARATOR) / (vc + VOS_FOLLOWER + VOS_COMPARATOR));
            latched = 1'b1;
        end
        held_before = vc;

        #2 pulsing = run;
    end

    // the pulse ends with the clk high half; leakage acts over the whole period
    always @(negedge clk) begin
        if (pulsing)
            vc = pulse(vc, fast);
        vc = vc - I_LEAK * T_CLK / C_ACC;
        pulsing = 1'b0;
        #2 precharging = pre;
    end

endmodule
