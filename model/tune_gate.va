// Gate voltage that the DAC and tune servo set at each code
`include "constants.vams"
`include "disciplines.vams"

module gazalf_tune_gate(vtune, vss);
    inout vtune, vss;
    electrical vtune, vss;

    (* type="instance" *) parameter integer code = 8 from [0:15];
    parameter real vg0 = 1.0, vg1 = 1.0, vg2 = 1.0, vg3 = 1.0;
    parameter real vg4 = 1.0, vg5 = 1.0, vg6 = 1.0, vg7 = 1.0;
    parameter real vg8 = 1.0, vg9 = 1.0, vg10 = 1.0, vg11 = 1.0;
    parameter real vg12 = 1.0, vg13 = 1.0, vg14 = 1.0, vg15 = 1.0;

    real vg;

    analog begin
        case (code)
            0: vg = vg0;
            1: vg = vg1;
            2: vg = vg2;
            3: vg = vg3;
            4: vg = vg4;
            5: vg = vg5;
            6: vg = vg6;
            7: vg = vg7;
            8: vg = vg8;
            9: vg = vg9;
            10: vg = vg10;
            11: vg = vg11;
            12: vg = vg12;
            13: vg = vg13;
            14: vg = vg14;
            default: vg = vg15;
        endcase
        V(vtune, vss) <+ vg;
    end
endmodule
