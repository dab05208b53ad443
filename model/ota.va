// Folded-cascode OTA of every stage, as a transconductor
`include "constants.vams"
`include "disciplines.vams"

module gazalf_ota(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn, vf;

    parameter real gm = 10m from (0:inf);      // differential transconductance, outputs shorted
    parameter real rout = 1M from (0:inf);     // output resistance of each side
    parameter real fnd = 100M from (0:inf);    // pole of the transconductance (the fold node)
    parameter real cin = 0 from [0:inf);       // differential input capacitance
    parameter real cout = 0 from [0:inf);      // output capacitance of each side
    parameter real vocm = 1.65;                // output common mode that the CMFB holds
    parameter real gcm = 10m from (0:inf);     // common-mode feedback transconductance

    real vcm_out;

    analog begin
        // input voltage delayed by the fold pole
        I(vf) <+ V(vf) - V(inp, inn);
        I(vf) <+ ddt(V(vf)) / (2 * `M_PI * fnd);

        I(inp, inn) <+ cin * ddt(V(inp, inn));

        // half of gm vid into each side, each side's rout to the common mode,
        // and the CMFB pulling the common mode to vocm
        vcm_out = (V(outp) + V(outn)) / 2;
        I(outp) <+ -gm * V(vf) / 2 + (V(outp) - vcm_out) / rout + gcm * (vcm_out - vocm);
        I(outn) <+ gm * V(vf) / 2 + (V(outn) - vcm_out) / rout + gcm * (vcm_out - vocm);
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule
