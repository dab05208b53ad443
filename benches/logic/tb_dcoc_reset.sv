// Reset test of dcoc: unknown outputs after reset from unknown inputs and state
`timescale 1ns / 1ps

module tb_dcoc_reset;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic cal = 1'bx;
    logic cmp = 1'bx;
    logic latch;
    logic done;
    logic [8:0] dac;

    dcoc dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .cmp(cmp),
        .latch(latch), .done(done), .dac(dac)
    );

    int unknowns = 0;
    int wrong = 0;

    // Icarus 13 reads $isunknown of a concatenation as unknown when every bit
    // is known, so the bits are counted one at a time.
    task count(input string when);
        logic [10:0] bits;
        int found;
        bits = {done, latch, dac};
        found = 0;
        foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) found++;
        if (found > 0) $display("%0d unknown outputs %s: done %b latch %b dac %b", found, when, done, latch, dac);
        unknowns += found;
        if (found == 0 && bits !== 11'd0) begin
            $display("outputs not at zero correction %s: done %b latch %b dac %b", when, done, latch, dac);
            wrong++;
        end
    endtask

    initial begin
        // every input unknown, then each combination of clk, cal and cmp with
        // rst_n asserted and no clock edge
        for (int value = 0; value < 8; value++) begin
            {clk, rst_n, cal, cmp} = 4'bxxxx;
            #100;
            {clk, cal, cmp} = value[2:0];
            #100;
            rst_n = 1'b0;
            #1;
            count($sformatf("in reset, clk cal cmp = %03b", value[2:0]));
            // clocked in reset, then released with the inputs held
            repeat (3) begin
                #500 clk = ~clk;
                #500 clk = ~clk;
            end
            count($sformatf("clocked in reset, clk cal cmp = %03b", value[2:0]));
            rst_n = 1'b1;
            repeat (4) begin
                #500 clk = ~clk;
                #500 clk = ~clk;
            end
            count($sformatf("released, clk cal cmp = %03b", value[2:0]));
        end

        // released from an unknown state with cal low: no search, outputs idle
        {clk, rst_n, cal, cmp} = 4'bxxxx;
        #100;
        {clk, cal, cmp} = 3'b000;
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (20) begin
            #500 clk = ~clk;
            #500 clk = ~clk;
            count("running after release");
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", wrong);
        $finish;
    end

endmodule
