`timescale 1ns/1ps

module julmon_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       cmp,
    output logic       pre,
    output logic       run,
    output logic       fast,
    output logic [9:0] code,
    output logic       code_fast,
    output logic       valid,
    output logic       over,
    output logic       under
);

    localparam logic [9:0] LIMIT_FINE = 10'd640;
    localparam logic [9:0] LIMIT_FAST = 10'd160;

    logic       mode_meta, mode_sync;
    logic [1:0] wake;
    logic       started;
    logic [9:0] count;
    logic       pre_set, pre_clear;
    logic       have_result;

    // mode synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
        end
    end

    // The first precharge waits two falling edges after reset, so that the mode pin has
    // passed its synchroniser and the first conversion runs in the mode asked for.
    assign started = wake == 2'd3;

    // Decisions are read at the falling edge, half a period after the comparator latched them.
    // A trip, or the count limit, ends the conversion and starts the precharge half at once.
    logic [9:0] limit;
    logic       finish;
    assign limit  = fast ? LIMIT_FAST : LIMIT_FINE;
    assign finish = cmp || (count == limit - 10'd1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake      <= '0;
            count     <= '0;
            pre_set   <= 1'b0;
            fast      <= 1'b0;
            code      <= '0;
            code_fast <= 1'b0;
            have_result <= 1'b0;
            over      <= 1'b0;
            under     <= 1'b0;
        end else if (!started) begin
            wake <= wake + 2'd1;
            if (wake == 2'd2) begin
                pre_set <= ~pre_set;
                fast    <= mode_sync;
                count   <= '0;
            end
        end else if (finish) begin
            code      <= cmp ? count : limit;
            code_fast <= fast;
            over      <= cmp && count == '0;
            under     <= !cmp;
            have_result <= 1'b1;
            pre_set   <= ~pre_set;
            fast      <= mode_sync;
            count     <= '0;
        end else begin
            count <= count + 10'd1;
        end
    end

    // pre spans one clk-low half: set by a falling edge, cleared by the next rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pre_clear <= 1'b0;
        else
            pre_clear <= pre_set;
    end

    // valid marks each new result for the precharge half that follows it, so that
    // back-to-back results of one period still give one pulse each
    assign pre   = pre_set ^ pre_clear;
    assign run   = started & ~pre;
    assign valid = pre & have_result;

endmodule
