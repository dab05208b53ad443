// dcoc with one input and one output vector, for ngspice's d_cosim
//   in  = {clk, rst_n, cal, cmp}
//   out = {done, latch, dac[8:0]}
// ngspice lists a vector's bits from the highest. Without a timescale Icarus
// counts in seconds and never sees ngspice's time advance.
`timescale 1ns / 1ps

module dcoc_cosim (
    input  logic [3:0]  in,
    output logic [10:0] out
);

    dcoc core (
        .clk(in[3]),
        .rst_n(in[2]),
        .cal(in[1]),
        .cmp(in[0]),
        .latch(out[9]),
        .done(out[10]),
        .dac(out[8:0])
    );

endmodule
