// ----------------------------------------------------------------------------
// test_control_cosim.sv  test_control with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_control_cosim (
    input  logic [7:0] din,
    output logic [4:0] dout
);

    test_control control (
        .clk        (din[0]),
        .en         (din[1]),
        .ready      (din[2]),
        .test       (din[4:3]),
        .start      (din[5]),
        .comp_high  (din[6]),
        .comp_low   (din[7]),
        .sel_in     (dout[0]),
        .sel_vcm    (dout[1]),
        .sel_mirror (dout[2]),
        .sel_bus    (dout[3]),
        .pass       (dout[4])
    );

endmodule
