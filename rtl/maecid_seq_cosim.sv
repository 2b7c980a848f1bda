// d_cosim shell: ngspice passes one input vector and reads one output vector
`timescale 1ns / 1ps

module maecid_seq_cosim (
    input  logic [12:0] in,    // {code[9:0], load, rst_n, clk}
    output logic [31:0] out    // {busy, ctl[30:0]}
);
    maecid_seq sequencer (
        .clk   (in[0]),
        .rst_n (in[1]),
        .load  (in[2]),
        .code  (in[12:3]),
        .ctl   (out[30:0]),
        .busy  (out[31])
    );
endmodule
