`timescale 1ns/1ps

// d_cosim sees one input and one output vector, most significant bit first
module julmon_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [16:0] dout
);

    julmon_ctrl ctrl (
        .clk       (din[3]),
        .rst_n     (din[2]),
        .mode      (din[1]),
        .cmp       (din[0]),
        .pre       (dout[16]),
        .run       (dout[15]),
        .fast      (dout[14]),
        .code_fast (dout[13]),
        .valid     (dout[12]),
        .over      (dout[11]),
        .under     (dout[10]),
        .code      (dout[9:0])
    );

endmodule
