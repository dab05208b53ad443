// Tune PMOS in triode, a conductance against its source-gate voltage
`include "constants.vams"
`include "disciplines.vams"

module gazalf_tune_pmos(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    // fitted to the conductance at zero drain-source voltage over the gate
    // voltages of the codes, with a smooth turn-on through weak inversion
    parameter real kp = 1m from (0:inf);     // S per volt of overdrive
    parameter real vt = 0.7;                 // threshold, source-gate
    parameter real n = 1.3 from (0:inf);     // slope factor

    real vslope, overdrive;

    analog begin
        vslope = 2 * n * $vt;
        overdrive = vslope * ln(1 + exp((V(s, g) - vt) / vslope));
        I(d, s) <+ kp * overdrive * V(d, s);
    end
endmodule
