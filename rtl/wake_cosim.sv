// Wake-up sequencer for d_cosim

`timescale 1ns/1ps

// d_cosim maps SPICE nodes onto ports by position, and vlnggen reorders
// scalar ports, so the sequencer is wrapped in one input and one output vector.
// List the nodes most significant bit first: [ENABLE RST_N CLK] and
// [HIT_EN EN_DISC EN_PA EN_BIAS].
module wake_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);

    wake_sequencer sequencer (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .ENABLE (din[2]),
        .EN_BIAS(dout[0]),
        .EN_PA  (dout[1]),
        .EN_DISC(dout[2]),
        .HIT_EN (dout[3])
    );

endmodule
