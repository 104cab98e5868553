`timescale 1ns/1ps

// Converts each input of +inputs=FILE (lines "MODE VOLTS", mode 1 for fast) with the
// model at the parameters given to iverilog as -P, one conversion after a reset each.
module model_conv;

    parameter real XI_FINE = 0.98416;
    parameter real XI_FAST = 0.93616;
    parameter real BEND_FINE_100M = 1.0;
    parameter real BEND_FINE_10M = 1.0;
    parameter real BEND_FAST_100M = 1.0;
    parameter real BEND_FAST_10M = 1.0;
    parameter real VOS_FOLLOWER = 0.0;
    parameter real VOS_TRANSDUCER = 0.0;
    parameter real VOS_COMPARATOR = 0.0;
    parameter real VN_COMPARATOR = 0.0;
    parameter real Q_FINE = 0.0;
    parameter real Q_FAST = 0.0;
    parameter real I_LEAK = 0.0;
    parameter integer SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    real        vin = 0.0;
    logic [9:0] code;
    logic       code_fast, valid, over, under;
    real        vc, count;

    julmon_model #(
        .XI_FINE(XI_FINE), .XI_FAST(XI_FAST),
        .BEND_FINE_100M(BEND_FINE_100M), .BEND_FINE_10M(BEND_FINE_10M),
        .BEND_FAST_100M(BEND_FAST_100M), .BEND_FAST_10M(BEND_FAST_10M),
        .VOS_FOLLOWER(VOS_FOLLOWER), .VOS_TRANSDUCER(VOS_TRANSDUCER),
        .VOS_COMPARATOR(VOS_COMPARATOR), .VN_COMPARATOR(VN_COMPARATOR),
        .Q_FINE(Q_FINE), .Q_FAST(Q_FAST), .I_LEAK(I_LEAK), .SEED(SEED)
    ) dut (.*);

    always #250 clk = ~clk;

    string  path;
    integer file, items, fast;
    real    volts;

    initial begin
        if (!$value$plusargs("inputs=%s", path)) begin
            $display("ERROR: no +inputs=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot read %s", path);
            $finish;
        end
        while (!$feof(file)) begin
            items = $fscanf(file, "%d %f\n", fast, volts);
            if (items != 2) begin
                $display("ERROR: unreadable line in %s", path);
                $finish;
            end
            rst_n = 1'b0;
            mode = fast[0];
            vin = volts;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            @(posedge valid);
            $display("result mode=%0d vin=%.6g code=%0d count=%.4f over=%0d under=%0d code_fast=%0d",
                     fast, volts, code, count, over, under, code_fast);
        end
        $fclose(file);
        $finish;
    end

endmodule
