// DC-offset calibration of the VGA output: a successive-approximation search of
// the 9-bit offset DAC code, started by a rising edge of cal. Each trial bit is
// held for SETTLE clocks, then the comparator is strobed SAMPLES times, SPACING
// clocks apart, and the bit is kept when most samples find the output negative.
// At the end done rises and the code is held until the next cal or rst_n.

`timescale 1ns / 1ps

module dcoc #(
    parameter int SETTLE = 2,
    parameter int SAMPLES = 5,
    parameter int SPACING = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cmp,
    output logic       latch,
    output logic       done,
    output logic [8:0] dac
);

    // parameter limits
    // The latch must return low between strobes to reset the comparator, so
    // SPACING is at least 2; an even count of samples could tie.
    if (SETTLE < 1 || SETTLE > 16) begin : gen_settle_range
        $error("SETTLE must be 1 to 16");
    end
    if (SAMPLES < 1 || SAMPLES > 15 || SAMPLES % 2 == 0) begin : gen_samples_range
        $error("SAMPLES must be odd, 1 to 15");
    end
    if (SPACING < 2 || SPACING > 16) begin : gen_spacing_range
        $error("SPACING must be 2 to 16");
    end

    localparam int WAIT_WIDTH = 4;
    localparam int VOTE_WIDTH = 4;
    localparam logic [WAIT_WIDTH-1:0] SETTLE_LOAD = WAIT_WIDTH'(SETTLE - 1);
    localparam logic [WAIT_WIDTH-1:0] GAP_LOAD = WAIT_WIDTH'(SPACING - 2);
    localparam logic [VOTE_WIDTH-1:0] SAMPLES_LAST = VOTE_WIDTH'(SAMPLES - 1);
    localparam logic [VOTE_WIDTH-1:0] MAJORITY = VOTE_WIDTH'(SAMPLES / 2 + 1);

    // reset: asserted at once, released on clk
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cal synchroniser and edge detect
    // The stages reset high, so a cal held high through reset is not an edge.
    logic [2:0] cal_sync;
    logic start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cal_sync <= 3'b111;
        else cal_sync <= {cal_sync[1:0], cal};

    assign start = cal_sync[1] & ~cal_sync[2];

    // search
    typedef enum logic [1:0] {IDLE, SETTLING, STROBE, GAP} state_t;

    state_t state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [VOTE_WIDTH-1:0] sample_count;
    logic [VOTE_WIDTH-1:0] votes;
    logic [8:0] trial;
    logic [8:0] result;
    logic [VOTE_WIDTH-1:0] votes_total;
    logic positive;

    assign votes_total = votes + VOTE_WIDTH'(cmp);
    assign positive = votes_total >= MAJORITY;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            wait_count <= '0;
            sample_count <= '0;
            votes <= '0;
            trial <= '0;
            result <= 9'h100;
            latch <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            state <= SETTLING;
            wait_count <= SETTLE_LOAD;
            sample_count <= '0;
            votes <= '0;
            trial <= 9'h100;
            result <= 9'h100;
            latch <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                SETTLING, GAP:
                    if (wait_count == '0) begin
                        state <= STROBE;
                        latch <= 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end

                STROBE: begin
                    latch <= 1'b0;
                    if (sample_count != SAMPLES_LAST) begin
                        votes <= votes_total;
                        sample_count <= sample_count + 1'b1;
                        wait_count <= GAP_LOAD;
                        state <= GAP;
                    end else begin
                        // decide this bit and set the next trial bit
                        votes <= '0;
                        sample_count <= '0;
                        wait_count <= SETTLE_LOAD;
                        result <= (positive ? result & ~trial : result) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            state <= IDLE;
                            done <= 1'b1;
                        end else begin
                            state <= SETTLING;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // offset binary to two's complement
    assign dac = {~result[8], result[7:0]};

endmodule
