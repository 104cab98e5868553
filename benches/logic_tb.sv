`timescale 1ns/1ps

module logic_tb;

    localparam real U0 = 1.12;
    localparam real XI_FINE = 0.98416;
    localparam real XI_FAST = 0.93616;
    localparam realtime PERIOD = 500;
    localparam int LIMIT_FINE = 640;
    localparam int LIMIT_FAST = 160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mode = 1'b1;
    real        vin = 0.5;
    logic [9:0] code;
    logic       code_fast, valid, over, under;
    real        vc, count;
    logic       pre, run, fast;

    julmon_model #(.U0(U0), .XI_FINE(XI_FINE), .XI_FAST(XI_FAST)) model (
        .clk, .rst_n, .mode, .vin, .code, .code_fast, .valid, .over, .under, .vc, .count
    );

    assign pre  = model.pre;
    assign run  = model.run;
    assign fast = model.fast;

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // expected results

    function automatic int limit_of(input bit fast_mode);
        return fast_mode ? LIMIT_FAST : LIMIT_FINE;
    endfunction

    // The ratio is formed as the model forms it, exp(ln(xi) * bend) with a bend of exactly
    // 1, so that the held levels below match the model's to the last bit.
    function automatic real ratio(input bit fast_mode);
        return $exp($ln(fast_mode ? XI_FAST : XI_FINE) * 1.0);
    endfunction

    function automatic real held(input int pulses, input bit fast_mode);
        real level;
        level = U0;
        repeat (pulses) level = ratio(fast_mode) * level;
        return level;
    endfunction

    // first decision whose held level lies below the input, else the count limit
    function automatic int expected_code(input real level, input bit fast_mode);
        real u;
        u = U0;
        for (int k = 0; k < limit_of(fast_mode); k++) begin
            if (level - u > 0.0)
                return k;
            u = ratio(fast_mode) * u;
        end
        return limit_of(fast_mode);
    endfunction

    // unrounded count N = ln(vin / U0) / ln(xi)
    function automatic real steps(input real level, input bit fast_mode);
        return $ln(level / U0) / $ln(fast_mode ? XI_FAST : XI_FINE);
    endfunction

    // stimulus queue and the conversion in progress

    real     inputs[$];
    int      fed = 0;
    int      queued_results = 0;
    int      aborted_queued = 0;
    int      current_index = -1;

    bit      open_record = 1'b0;
    realtime start;
    real     level = 0.5;
    int      index;
    logic    conversion_fast;

    int      results = 0;
    int      valid_pulses = 0;
    realtime valid_rise = -1.0e9;
    realtime pre_rise = -1.0e9;
    realtime released = -1.0e9;
    realtime mode_changed = -1.0e9;
    bit      running = 1'b0;
    logic [12:0] held_result = '0;

    task automatic feed(input real value);
        inputs.push_back(value);
        fed++;
    endtask

    always @(mode) mode_changed = $realtime;

    always @(posedge valid) begin
        valid_pulses++;
        valid_rise = $realtime;
        #0.5 held_result = {code, code_fast, over, under};
    end

    always @(negedge valid)
        if (rst_n === 1'b1)
            check($realtime - valid_rise == PERIOD / 2,
                  $sformatf("valid high for %0.1f ns", $realtime - valid_rise));

    always @(negedge pre)
        if (rst_n === 1'b1)
            check($realtime - pre_rise == PERIOD / 2,
                  $sformatf("pre high for %0.1f ns", $realtime - pre_rise));

    // the result of the conversion that this precharge ends
    task automatic close_record();
        int      expected, limit, periods;
        real     n;
        realtime length;

        limit = limit_of(conversion_fast);
        expected = expected_code(level, conversion_fast);
        periods = expected == limit ? limit : expected + 1;
        length = valid_rise - start;
        results++;

        check(valid === 1'b1, $sformatf("no valid after the conversion of %g V", level));
        check(valid_pulses == results,
              $sformatf("%0d valid pulses for %0d results", valid_pulses, results));
        valid_pulses = results;

        check(code_fast === conversion_fast,
              $sformatf("code_fast %b after a conversion with fast %b", code_fast, conversion_fast));
        check(code === 10'(expected),
              $sformatf("%s %g V: code %0d, expected %0d", conversion_fast ? "fast" : "fine",
                        level, code, expected));
        check(over === (expected == 0), $sformatf("%g V: over %b at code %0d", level, over, expected));
        check(under === (expected == limit),
              $sformatf("%g V: under %b at code %0d", level, under, expected));
        check(length == periods * PERIOD,
              $sformatf("%g V: code %0d took %0.1f ns, expected %0d periods", level, expected,
                        length, periods));

        // against the closed form, away from the held levels
        if (level > 0.0) begin
            n = steps(level, conversion_fast);
            if (n < 0.0)
                check(code === 10'd0, $sformatf("%g V above U0 read as code %0d", level, code));
            else if (n - $floor(n) > 1.0e-6 && $ceil(n) - n > 1.0e-6)
                check(code === 10'($ceil(n) < limit ? int'($ceil(n)) : limit),
                      $sformatf("%g V: code %0d against N %f", level, code, n));
            if (expected > 0 && expected < limit)
                check(count - n < 1.0e-6 && n - count < 1.0e-6,
                      $sformatf("%g V: model count %f against N %f", level, count, n));
        end

        if (index >= 0)
            queued_results++;
        open_record = 1'b0;
    endtask

    logic    pin;
    realtime settled;
    bit      overdue;

    // Each precharge closes the conversion before it and opens the next. The mode pin's
    // history is read before the 1 ns wait, so that a change 1 ns after the edge counts
    // as inside the new conversion.
    always @(posedge pre) begin
        pin = mode;
        settled = $realtime - mode_changed;
        pre_rise = $realtime;
        #1;
        if (open_record)
            close_record();
        else
            check(valid === 1'b0, "valid at the first precharge after reset");

        if (!running) begin
            check(pre_rise - released <= 3 * PERIOD,
                  $sformatf("first precharge %0.1f ns after reset", pre_rise - released));
            running = 1'b1;
        end

        start = pre_rise;
        index = -1;
        if (inputs.size() > 0) begin
            level = inputs.pop_front();
            current_index++;
            index = current_index;
        end
        vin = level;
        conversion_fast = fast;
        overdue = 1'b0;
        open_record = 1'b1;

        // a pin held for three periods must be taken, a later change may land either way
        if (settled >= 3 * PERIOD)
            check(fast === pin, $sformatf("fast %b with the mode pin at %b", fast, pin));
    end

    // outputs at every clk edge
    always @(clk) begin
        #1;
        if (rst_n === 1'b0) begin
            check(pre === 1'b0 && run === 1'b0 && valid === 1'b0,
                  $sformatf("pre %b run %b valid %b in reset", pre, run, valid));
        end else if (rst_n === 1'b1 && pre_rise < released) begin
            check(pre === 1'b0 && run === 1'b0,
                  $sformatf("pre %b run %b before the first precharge", pre, run));
        end else if (rst_n === 1'b1) begin
            check(run === ~pre, $sformatf("run %b with pre %b", run, pre));
            check(!(clk && pre), "pre high in a clk-high half");
            check(!(valid && !pre), "valid high outside a precharge");
            check({code, code_fast, over, under} === held_result, "result changed without valid");
            if (open_record && !pre) begin
                check(fast === conversion_fast, "fast changed inside a conversion");
                if (!overdue && $realtime - start > (limit_of(conversion_fast) + 2) * PERIOD) begin
                    check(1'b0, $sformatf("conversion of %g V past its count limit", level));
                    overdue = 1'b1;
                end
            end
        end
    end

    // reset test: any x or z on an output while watched

    bit watching = 1'b0;

    task automatic note_unknown(input bit unknown, input string name, input string when);
        if (unknown) begin
            unknown_outputs++;
            $display("FAIL at %0.1f ns: %s unknown %s", $realtime, name, when);
        end
    endtask

    task automatic count_unknown(input string when);
        note_unknown($isunknown(pre), "pre", when);
        note_unknown($isunknown(run), "run", when);
        note_unknown($isunknown(fast), "fast", when);
        note_unknown($isunknown(code), "code", when);
        note_unknown($isunknown(code_fast), "code_fast", when);
        note_unknown($isunknown(valid), "valid", when);
        note_unknown($isunknown(over), "over", when);
        note_unknown($isunknown(under), "under", when);
    endtask

    always @(clk) begin
        #1;
        if (watching)
            count_unknown(rst_n === 1'b0 ? "in reset" : "after reset");
    end

    // Reset for the given time, watched from assertion to six periods after release. A
    // conversion in progress is dropped, and the one that follows release must be whole.
    task automatic reset_for(input realtime length);
        watching = 1'b1;
        rst_n = 1'b0;
        if (open_record && index >= 0)
            aborted_queued++;
        open_record = 1'b0;
        running = 1'b0;
        #1 count_unknown("at reset");
        held_result = '0;
        #(length - 1);
        rst_n = 1'b1;
        released = $realtime;
        #1 count_unknown("at release");
        #(6 * PERIOD - 1) watching = 1'b0;
    endtask

    task automatic set_mode(input logic value);
        mode = value;
        #(4 * PERIOD);
    endtask

    // wait for every queued input to give its result
    task automatic drain();
        wait (queued_results + aborted_queued == fed);
    endtask

    task automatic wait_start(input int position);
        wait (current_index == position);
    endtask

    // inputs log-spaced from above U0 to below the count limit's level, and on both sides
    // of held levels near the ends of the range
    task automatic sweep(input bit fast_mode);
        int limit;
        int pulses[11];

        limit = limit_of(fast_mode);
        for (int i = 0; i < 120; i++)
            feed(1.3 * $pow(15.0e-6 / 1.3, i / 119.0));
        pulses = '{0, 1, 2, 7, 40, 120, limit - 5, limit - 2, limit - 1, limit, limit + 1};
        foreach (pulses[i]) begin
            feed(held(pulses[i], fast_mode) * (1.0 + 1.0e-9));
            feed(held(pulses[i], fast_mode) * (1.0 - 1.0e-9));
        end
        feed(U0);
        feed(2.0);
        feed(0.0);
        feed(-0.05);
        feed(0.01);
        drain();
    endtask

    // stimulus

    initial begin
        realtime begin_at;
        int      position;
        int      length;

        // power-up with the mode pin held high, reset before the first clk edge
        #100;
        feed(0.05);
        reset_for(3.3 * PERIOD);
        drain();
        check(code_fast === 1'b1, "the first conversion after reset was not fast");

        sweep(1'b1);
        set_mode(1'b0);
        sweep(1'b0);

        // back-to-back results in both modes
        for (int fast_mode = 0; fast_mode < 2; fast_mode++) begin
            set_mode(fast_mode == 1);
            drain();
            for (int i = 0; i < 12; i++)
                feed(i % 3 == 2 ? held(1, fast_mode == 1) * 1.001 : 1.5);
            feed(held(1, fast_mode == 1) * 1.001);
            feed(held(1, fast_mode == 1) * 1.001);
            drain();
        end

        // a mode change inside a conversion, a pulse on the pin within one, and a change
        // 1 ns after the precharge edge
        set_mode(1'b0);
        position = fed;
        feed(0.05);
        feed(0.05);
        wait_start(position);
        begin_at = start;
        #(begin_at + 40 * PERIOD + 123 - $realtime) mode = 1'b1;
        drain();

        position = fed;
        feed(0.05);
        feed(0.05);
        wait_start(position);
        begin_at = start;
        #(begin_at + 10 * PERIOD + 37 - $realtime) mode = 1'b0;
        #(10 * PERIOD) mode = 1'b1;
        drain();

        position = fed;
        feed(0.05);
        feed(0.05);
        wait_start(position);
        #(start + 1 - $realtime) mode = 1'b0;
        drain();

        // mode changes 1 ns before the precharge edge and before each of the three falling
        // edges ahead of it; the conversion after the next must take the new mode
        for (int ahead = 0; ahead < 4; ahead++)
            for (int fast_mode = 0; fast_mode < 2; fast_mode++) begin
                set_mode(fast_mode == 1);
                drain();
                position = fed;
                feed(0.02);
                feed(0.02);
                feed(0.02);
                wait_start(position);
                length = expected_code(0.02, fast_mode == 1) + 1;
                #(start + (length - ahead) * PERIOD - 1 - $realtime) mode = fast_mode == 0;
                drain();
            end

        // reset inside a conversion, with the mode changed in reset
        set_mode(1'b0);
        drain();
        position = fed;
        feed(0.01);
        wait_start(position);
        #(start + 30 * PERIOD + 77 - $realtime);
        feed(0.01);
        fork
            reset_for(2.6 * PERIOD);
            #10 mode = 1'b1;
        join
        drain();
        check(code_fast === 1'b1 && code === 10'(expected_code(0.01, 1'b1)),
              "the conversion after reset was not whole");

        // reset in a precharge half, while valid is high
        set_mode(1'b0);
        drain();
        position = fed;
        feed(0.2);
        feed(0.01);
        wait_start(position);
        length = expected_code(0.2, 1'b0) + 1;
        #(start + length * PERIOD + 100 - $realtime);
        check(valid === 1'b1, "valid low where the reset was to land");
        feed(0.01);
        reset_for(4.2 * PERIOD);
        drain();
        check(code_fast === 1'b0 && code === 10'(expected_code(0.01, 1'b0)),
              "the conversion after reset was not whole");

        check(aborted_queued == 2, $sformatf("%0d conversions dropped by reset", aborted_queued));
        check(queued_results == fed - 2, $sformatf("%0d of %0d inputs converted", queued_results, fed));
        finish_run();
    end

    task automatic finish_run();
        $display("conversions = %0d", results);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // watchdog, about six times the 69,000 periods of the stimulus
    initial begin
        #(400_000 * PERIOD);
        check(1'b0, $sformatf("stimulus stopped after %0d of %0d inputs", queued_results, fed));
        finish_run();
    end

endmodule
