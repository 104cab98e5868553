`timescale 1ns/1ps

module ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b1;
    logic       cmp = 1'b0;
    logic       pre, run, fast, code_fast, valid, over, under;
    logic [9:0] code;

    julmon_ctrl dut (.*);

    always #250 clk = ~clk;

    int failures = 0;
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // comparator stand-in: decision k, taken at the k-th rising edge after precharge, trips from trip_at on
    int      trip_at = 5;
    int      decision = 0;
    int      expected = 0;
    logic    conversion_fast = 1'b0;
    realtime start = 0;
    always @(posedge clk) begin
        if (pre) begin
            decision = 0;
            expected = trip_at;
            conversion_fast = fast;
            start = $realtime - 250;
        end else begin
            decision = decision + 1;
        end
        #5 cmp = decision >= trip_at;
    end

    // every result against the stand-in's trip point and its conversion's mode
    always @(posedge valid) begin
        int limit;
        int periods;
        limit = conversion_fast ? 160 : 640;
        periods = under ? code : code + 1;
        if (expected >= limit) begin
            check(under && !over && code == limit, $sformatf("limit %0d: code %0d under %b", limit, code, under));
        end else begin
            check(!under && code == expected, $sformatf("trip at %0d read as %0d", expected, code));
            check(over == (expected == 0), $sformatf("over %b at code %0d", over, code));
        end
        check(code_fast == conversion_fast, "code_fast is not the mode of its conversion");
        check($realtime - start > (periods - 0.1) * 500 && $realtime - start < (periods + 0.1) * 500,
              $sformatf("code %0d took %0t ns", code, $realtime - start));
    end

    int trip_list[5] = '{0, 1, 7, 150, 3};

    initial begin
        repeat (3) @(negedge clk);
        #100 rst_n = 1'b1;
        #1 check(!$isunknown({pre, run, fast, code, code_fast, valid, over, under}), "unknown output after reset");

        // the first conversion runs in the mode held through reset
        @(posedge valid);
        check(code_fast == 1'b1, "the first conversion after reset ignored the mode pin");
        mode = 1'b0;
        @(posedge valid);

        for (int i = 0; i < 5; i++) begin
            @(posedge valid);
            trip_at = trip_list[i];
        end
        @(posedge valid);

        // mode change inside a conversion: that conversion keeps its mode
        trip_at = 20;
        @(posedge valid);
        @(posedge clk);
        mode = 1'b1;
        @(posedge valid);
        check(code_fast == 1'b0, "a mode change inside a conversion changed its mode");
        @(posedge valid);
        check(code_fast == 1'b1, "the new mode was not taken at the next precharge");

        // mode change 1 ns before the precharge edge: code_fast still names the mode used
        #(21 * 500 - 1) mode = 1'b0;
        @(posedge valid);
        @(posedge valid);
        @(posedge valid);
        check(code_fast == 1'b0, "fine mode was not taken after a late change");

        // count limits in fast mode, then fine mode
        mode = 1'b1;
        @(posedge valid);
        trip_at = 1000;
        @(posedge valid);
        @(posedge valid);
        check(under && code == 160, "fast conversion did not stop at 160");
        mode = 1'b0;
        @(posedge valid);
        @(posedge valid);
        check(under && code == 640, "fine conversion did not stop at 640");

        $display("failures %0d", failures);
        $finish;
    end

    initial begin
        #3_000_000;
        $display("FAIL watchdog");
        $display("failures %0d", failures + 1);
        $finish;
    end

endmodule
