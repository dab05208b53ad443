// Self-checking testbench of dcoc around a behavioural VGA, offset DAC and comparator
`timescale 1ns / 1ps

module tb_dcoc;

    parameter int SETTLE = 2;
    parameter int SAMPLES = 5;
    parameter int SPACING = 2;
    parameter int CALIBRATIONS = 200;
    parameter real TAU_NS = 100.0;
    parameter int SEED = 1;

    localparam real CLOCK_NS = 1000.0;
    localparam real STEP_MV = 0.137;
    localparam int BIT_CLOCKS = SETTLE + (SAMPLES - 1) * SPACING + 1;
    // two clocks of synchroniser, one to start, then nine bits
    localparam int CAL_CLOCKS = 3 + 9 * BIT_CLOCKS;
    localparam int CAL_CLOCKS_LIMIT = 300;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal = 1'b0;
    logic cmp = 1'b0;
    logic latch;
    logic done;
    logic [8:0] dac;

    dcoc #(.SETTLE(SETTLE), .SAMPLES(SAMPLES), .SPACING(SPACING)) dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .cmp(cmp),
        .latch(latch), .done(done), .dac(dac)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // behavioural VGA, DAC and comparator
    // Offsets are referred to the VGA input; the comparator's own offset and
    // the noise are at the output, where the comparator sits.
    real gain = 1.0;
    real offset_mv = 0.0;
    real comparator_offset_mv = 0.0;
    real noise_mv = 0.0;
    real tau_ns = TAU_NS;
    integer noise_seed = SEED;
    real output_start_mv = 0.0;
    real output_target_mv = 0.0;
    real change_ns = 0.0;
    int strobes = 0;

    function automatic int signed code_of(input logic [8:0] bits);
        return $signed(bits);
    endfunction

    function automatic real output_at(input real time_ns);
        return output_target_mv
            + (output_start_mv - output_target_mv) * $exp(-(time_ns - change_ns) / tau_ns);
    endfunction

    function automatic real settled_output(input int signed code);
        return gain * (offset_mv + code * STEP_MV);
    endfunction

    // first-order settling towards each new code
    task retarget();
        output_start_mv = output_at($realtime);
        change_ns = $realtime;
        output_target_mv = settled_output(code_of(dac));
    endtask

    always @(dac) if (!$isunknown(dac)) retarget();

    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // The comparator decides on the input at the latch's rising edge and its
    // output is unknown until the decision is valid.
    always @(posedge latch) begin
        real input_mv;
        input_mv = output_at($realtime) + comparator_offset_mv + noise_mv * gaussian();
        strobes++;
        cmp = 1'bx;
        #150 cmp = input_mv > 0.0;
    end

    // checks
    int failures = 0;
    logic idle_expected = 1'b1;
    logic monitoring = 1'b0;

    task fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0d us: %s", $time / 1000, message);
    endtask

    // Icarus 13 reads $isunknown of a concatenation as unknown when every bit
    // is known, so the bits are checked one at a time.
    function automatic bit unknown(input logic [10:0] bits);
        foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    always @(negedge clk) if (monitoring) begin
        if (unknown({latch, done, dac})) fail("unknown output");
        if (idle_expected && latch) fail("latch high while no calibration runs");
    end

    always @(posedge latch) if (monitoring && idle_expected) fail("latch rose while no calibration runs");

    // The code a noiseless search must end at: the largest code whose
    // comparator input is not positive, or the low end code.
    function automatic int signed expected_code();
        int signed code;
        expected_code = -256;
        for (code = -256; code <= 255; code++)
            if (settled_output(code) + comparator_offset_mv <= 0.0) expected_code = code;
    endfunction

    int clocks_worst = 0;

    // One calibration from a rising cal at a time that is no clock edge;
    // finished stays 0 if done never rose within the limit.
    task calibrate(output bit finished);
        int clocks;
        int strobes_before;
        #317;
        idle_expected = 1'b0;
        cal = 1'b1;
        clocks = 0;
        finished = 1'b0;
        while (!finished && clocks < CAL_CLOCKS_LIMIT + 10) begin
            @(posedge clk);
            clocks++;
            if (clocks == 4) cal = 1'b0;
            #1;
            // a search under way keeps strobing until the restart takes effect
            if (clocks == 3) strobes_before = strobes;
            if (clocks == 3 && done) fail("done still high after cal rose");
            if (clocks >= 3) finished = done;
        end
        idle_expected = 1'b1;
        if (clocks > clocks_worst) clocks_worst = clocks;
        if (!finished) fail("done did not rise");
        else if (clocks > CAL_CLOCKS || clocks > CAL_CLOCKS_LIMIT)
            fail($sformatf("done rose after %0d clocks, over %0d", clocks, CAL_CLOCKS));
        if (finished && strobes - strobes_before != 9 * SAMPLES)
            fail($sformatf("%0d comparator strobes in a calibration, not %0d",
                strobes - strobes_before, 9 * SAMPLES));
    endtask

    // comparator input left by the code in place, once settled (mV)
    function automatic real residual_mv();
        return settled_output(code_of(dac)) + comparator_offset_mv;
    endfunction

    task set_case(input int setting, input real offset, input real comparator_offset,
                  input real noise);
        gain = 10.0 ** (3.0 * setting / 20.0);
        offset_mv = offset;
        comparator_offset_mv = comparator_offset;
        noise_mv = noise;
        retarget();
    endtask

    // Noiseless search: the exact code, with the end codes beyond the range
    task check_noiseless(input int setting, input real offset, input real comparator_offset);
        bit finished;
        int signed expected;
        real residual;
        set_case(setting, offset, comparator_offset, 0.0);
        calibrate(finished);
        expected = expected_code();
        residual = residual_mv();
        if (finished && code_of(dac) != expected)
            fail($sformatf("setting %0d, offset %.3f mV: code %0d, expected %0d",
                setting, offset, code_of(dac), expected));
        if (finished && expected > -256 && expected < 255
                && (residual > 1.0e-9 || residual < -gain * STEP_MV - 1.0e-9))
            fail($sformatf("setting %0d, offset %.3f mV: residual %.4f mV outside one step",
                setting, offset, residual));
    endtask

    // Noise at the output (mV rms), and the noise allocation of the offset
    // budget, which the residual's rms may exceed the noiseless one's by in
    // quadrature. The output offset is printed but not held to the 5 mV limit
    // here, because a rare noisy search with the comparator at its full offset
    // can pass it; that limit is judged on transistors without noise.
    localparam real NOISE_SETTING_0_MV = 0.2;
    localparam real NOISE_SETTING_7_MV = 1.7;
    localparam real NOISE_BUDGET_MV = 1.0;

    // Repeated searches with noise; the offset is drawn within one step of its
    // nominal value so the threshold sits anywhere between two codes. The
    // residual is taken at the comparator's threshold (output offset plus the
    // comparator's own), which a noiseless search leaves within one step below
    // zero.
    // Icarus crashes when a $dist_ seed is an automatic variable
    integer offset_seed;
    real noise_rms_worst = 0.0;
    real noise_worst = 0.0;
    real output_worst = 0.0;

    task check_noise(input int setting, input real offset, input real comparator_offset,
                     input real noise);
        bit finished;
        real sum, square_sum, worst;
        real noiseless_sum, noiseless_square_sum, noiseless_worst;
        real residual, noiseless, output_offset, output_worst_case;
        int codes_off;
        offset_seed = SEED + 1000 * setting + (offset > 0.0 ? 7 : 0);
        sum = 0.0;
        square_sum = 0.0;
        worst = 0.0;
        noiseless_sum = 0.0;
        noiseless_square_sum = 0.0;
        noiseless_worst = 0.0;
        output_worst_case = 0.0;
        codes_off = 0;
        for (int run = 0; run < CALIBRATIONS; run++) begin
            set_case(setting, offset + STEP_MV * ($dist_uniform(offset_seed, -1000000, 1000000) / 1.0e6),
                comparator_offset, noise);
            calibrate(finished);
            if (!finished) continue;
            residual = residual_mv();
            noiseless = settled_output(expected_code()) + comparator_offset_mv;
            output_offset = settled_output(code_of(dac));
            if (code_of(dac) != expected_code()) codes_off++;
            sum += residual;
            square_sum += residual * residual;
            noiseless_sum += noiseless;
            noiseless_square_sum += noiseless * noiseless;
            if ($abs(residual) > worst) worst = $abs(residual);
            if ($abs(noiseless) > noiseless_worst) noiseless_worst = $abs(noiseless);
            if ($abs(output_offset) > output_worst_case) output_worst_case = $abs(output_offset);
        end
        $display("  %0d  %7.2f  %5.2f  %4.2f  | %6.3f %5.3f %5.3f | %6.3f %5.3f %5.3f | %5.3f | %3d",
            setting, offset, comparator_offset, noise,
            sum / CALIBRATIONS, $sqrt(square_sum / CALIBRATIONS), worst,
            noiseless_sum / CALIBRATIONS, $sqrt(noiseless_square_sum / CALIBRATIONS), noiseless_worst,
            output_worst_case, codes_off);
        if (sum / CALIBRATIONS > 0.0 || sum / CALIBRATIONS < -gain * STEP_MV)
            fail($sformatf("setting %0d, offset %.1f mV: mean residual %.3f mV outside the noiseless window",
                setting, offset, sum / CALIBRATIONS));
        if (square_sum > noiseless_square_sum + CALIBRATIONS * NOISE_BUDGET_MV ** 2)
            fail($sformatf("setting %0d, offset %.1f mV: noise adds more than %.1f mV rms to the residual",
                setting, offset, NOISE_BUDGET_MV));
        if ($sqrt(square_sum / CALIBRATIONS) > noise_rms_worst) noise_rms_worst = $sqrt(square_sum / CALIBRATIONS);
        if (worst > noise_worst) noise_worst = worst;
        if (output_worst_case > output_worst) output_worst = output_worst_case;
    endtask

    initial begin
        bit finished;
        int signed held;

        // reset and idle
        #(CLOCK_NS * 2.3);
        if (unknown({latch, done, dac}) || latch || done || dac != 0)
            fail("outputs not at zero correction in reset");
        rst_n = 1'b1;
        monitoring = 1'b1;
        repeat (5) @(posedge clk);
        if (done || dac != 0) fail("outputs moved after reset without cal");

        // offsets across the DAC range and beyond, no noise
        $display("noiseless search, offsets -50 to 50 mV at the VGA input");
        for (int setting = 0; setting <= 7; setting += 7)
            for (int step = -50; step <= 50; step++)
                check_noiseless(setting, step * 1.0 + 0.013 * setting, (step % 3 - 1) * 2.0);

        // settling slower than the VGA's own, noiseless
        tau_ns = 300.0;
        for (int step = -35; step <= 35; step += 5)
            check_noiseless(7, step * 1.0 + 0.037, 0.0);
        tau_ns = TAU_NS;

        // cal raised again after done, with a new offset
        set_case(7, 12.0, 0.0, 0.0);
        calibrate(finished);
        held = code_of(dac);
        repeat (20) @(posedge clk);
        if (code_of(dac) != held || !done) fail("code or done not held after the calibration");
        check_noiseless(7, -21.0, 1.0);

        // cal raised again during a calibration: the search starts over
        set_case(7, 5.0, 0.0, 0.0);
        #(CLOCK_NS * 0.4);
        cal = 1'b1;
        idle_expected = 1'b0;
        repeat (40) @(posedge clk);
        cal = 1'b0;
        repeat (3) @(posedge clk);
        check_noiseless(7, -8.0, 0.0);

        // rst_n during a calibration: zero correction at once, idle latch, no done
        set_case(7, 20.0, 0.0, 0.0);
        #(CLOCK_NS * 0.3);
        cal = 1'b1;
        idle_expected = 1'b0;
        repeat (3) @(posedge clk);
        cal = 1'b0;
        repeat (50) @(posedge clk);
        #(CLOCK_NS * 0.37);
        rst_n = 1'b0;
        #1;
        if (dac !== 9'd0 || latch !== 1'b0 || done !== 1'b0)
            fail("rst_n did not clear the outputs at once");
        idle_expected = 1'b1;
        repeat (3) @(posedge clk);
        #(CLOCK_NS * 0.21);
        rst_n = 1'b1;
        repeat (12) @(posedge clk);
        if (dac !== 9'd0 || done !== 1'b0) fail("outputs moved after the reset");
        check_noiseless(7, 20.0, 0.0);

        // cal held high through a reset is no rising edge
        #(CLOCK_NS * 0.4);
        rst_n = 1'b0;
        cal = 1'b1;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        if (done || dac != 0) fail("a cal held high through reset started a calibration");
        cal = 1'b0;
        repeat (3) @(posedge clk);

        // noise, both signs, settings 0 and 7; offsets of 10 mV at the filter's
        // input (28.2 mV at the VGA input) and the comparator offset of the budget
        $display("searches with noise, %0d each (mV; residual at the comparator's threshold)", CALIBRATIONS);
        $display("  setting, offset, comparator offset, noise | residual mean, rms, worst | noiseless mean, rms, worst | output worst | codes off");
        check_noise(0, 28.2, 2.0, NOISE_SETTING_0_MV);
        check_noise(0, -28.2, -2.0, NOISE_SETTING_0_MV);
        check_noise(7, 28.2, 2.0, NOISE_SETTING_7_MV);
        check_noise(7, -28.2, -2.0, NOISE_SETTING_7_MV);
        check_noise(7, 3.0, 0.0, NOISE_SETTING_7_MV);

        $display("settle = %0d", SETTLE);
        $display("samples = %0d", SAMPLES);
        $display("spacing = %0d", SPACING);
        $display("calibration_clocks = %0d", clocks_worst);
        $display("calibration_clocks_bound = %0d", CAL_CLOCKS);
        $display("residual_noise_rms_mv = %.3f", noise_rms_worst);
        $display("residual_noise_worst_mv = %.3f", noise_worst);
        $display("output_offset_worst_mv = %.3f", output_worst);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
