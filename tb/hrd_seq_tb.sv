`timescale 1ns / 1ps

module hrd_seq_tb;

    localparam real CLOCK_PERIOD = 12500.0;
    localparam real CARRIER_PERIOD = 8.0 * CLOCK_PERIOD;
    localparam real PI = 3.141592653589793;
    localparam real AMPLITUDE = 0.2;
    localparam real DC_INPUT = 0.1;
    localparam real SETTLE_TIME = 1.0e6;
    localparam real SAMPLE_STEP = 100.0;
    localparam real TIME_TOLERANCE = 0.001;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic [1:0] test_sel = 2'd0;
    logic [2:0] lo;
    logic [2:0] lob;
    logic       chop;
    logic       chopb;
    real        vin = 0.0;
    real        outp;
    real        outn;

    int  failures = 0;
    bit  carrier_on = 1'b0;
    real carrier_amplitude = 0.0;
    real carrier_start = 0.0;
    real dc_level = 0.0;
    logic [3:0] deposit = 4'b0000;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    always #10 vin = carrier_on
        ? carrier_amplitude * $sin(2.0 * PI * ($realtime - carrier_start) / CARRIER_PERIOD)
        : dc_level;

    hrd_seq_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .test_sel (test_sel),
        .lo       (lo),
        .lob      (lob),
        .chop     (chop),
        .chopb    (chopb)
    );

    hrd_channel_model channel (
        .vin  (vin),
        .lo   (lo),
        .lob  (lob),
        .outp (outp),
        .outn (outn)
    );

    // edge times of each lo line
    real last_rise [3];
    real previous_rise [3];
    real last_fall [3];
    int  rises [3];

    for (genvar k = 0; k < 3; k++) begin : edges
        always @(posedge lo[k]) begin
            previous_rise[k] = last_rise[k];
            last_rise[k] = $realtime;
            rises[k] = rises[k] + 1;
        end
        always @(negedge lo[k]) last_fall[k] = $realtime;
    end

    // edge times and counts of the commutator lines
    real last_lo1_edge;
    real last_chop_edge;
    real last_chopb_edge;
    int  chop_edges;
    int  chopb_edges;

    always @(lo[1]) last_lo1_edge = $realtime;
    always @(chop) begin
        last_chop_edge = $realtime;
        chop_edges++;
    end
    always @(chopb) begin
        last_chopb_edge = $realtime;
        chopb_edges++;
    end

    function automatic logic [3:0] johnson_state(int index);
        case (index % 8)
            0: return 4'b0000;
            1: return 4'b0001;
            2: return 4'b0011;
            3: return 4'b0111;
            4: return 4'b1111;
            5: return 4'b1110;
            6: return 4'b1100;
            default: return 4'b1000;
        endcase
    endfunction

    function automatic int johnson_index(logic [3:0] state);
        for (int index = 0; index < 8; index++)
            if (state === johnson_state(index)) return index;
        return -1;
    endfunction

    function automatic bit near(real value, real target, real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    task automatic check(bit condition, string message);
        if (!condition) begin
            failures++;
            $display("error at %t: %s", $realtime, message);
        end
    endtask

    // reset, then release rst_n in the low half of the clock
    task automatic restart();
        carrier_on = 1'b0;
        dc_level = 0.0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_commutator_held("in reset");
        #(CLOCK_PERIOD / 4.0);
        rst_n = 1'b1;
    endtask

    task automatic clock_and_settle();
        @(posedge clk);
        #1;
    endtask

    // in normal mode chop is lo[1] and chopb its complement, switching at the same time
    task automatic check_commutator(string where);
        check(chop === lo[1] && chopb === ~lo[1],
              $sformatf("%s: chop %b, chopb %b with lo[1] %b", where, chop, chopb, lo[1]));
        check(last_chop_edge == last_lo1_edge && last_chopb_edge == last_lo1_edge,
              $sformatf("%s: chop switched at %.3f ns, chopb at %.3f ns, lo[1] at %.3f ns",
                        where, last_chop_edge, last_chopb_edge, last_lo1_edge));
    endtask

    // test mode and reset hold chop low and chopb high
    task automatic check_commutator_held(string where);
        check(chop === 1'b0 && chopb === 1'b1, $sformatf("%s: chop %b, chopb %b", where, chop, chopb));
    endtask

    task automatic mean_output(output real mean);
        real sum = 0.0;
        int  count = 0;
        for (real elapsed = 0.0; elapsed < CARRIER_PERIOD - 1.0; elapsed += SAMPLE_STEP) begin
            #(SAMPLE_STEP);
            sum += outp - outn;
            count++;
        end
        mean = sum / count;
    endtask

    // johnson sequence and 45 degree spacing
    task automatic check_sequence();
        logic [3:0] expected;
        real        high_time;
        real        spacing;

        test_en = 1'b0;
        restart();
        for (int k = 0; k < 3; k++) rises[k] = 0;
        chop_edges = 0;
        chopb_edges = 0;

        for (int step = 1; step <= 32; step++) begin
            clock_and_settle();
            expected = johnson_state(step);
            check(dut.q === expected,
                  $sformatf("clock %0d after reset: state %b, expected %b", step, dut.q, expected));
            check(lo === expected[2:0], $sformatf("clock %0d: lo %b, expected %b", step, lo, expected[2:0]));
            check(lob === ~expected[2:0], $sformatf("clock %0d: lob %b, expected %b", step, lob, ~expected[2:0]));
            check_commutator($sformatf("clock %0d, state %b", step, expected));
        end

        check(chop_edges == 8 && chopb_edges == 8,
              $sformatf("chop switched %0d times and chopb %0d times in 32 clocks, expected 8",
                        chop_edges, chopb_edges));

        for (int k = 0; k < 3; k++) begin
            check(rises[k] == 4, $sformatf("lo[%0d] rose %0d times in 32 clocks, expected 4", k, rises[k]));
            if (rises[k] < 2) continue;
            check(near(last_rise[k] - previous_rise[k], CARRIER_PERIOD, TIME_TOLERANCE),
                  $sformatf("lo[%0d] period %.3f ns", k, last_rise[k] - previous_rise[k]));
            high_time = last_fall[k] > last_rise[k] ? last_fall[k] - last_rise[k] : last_fall[k] - previous_rise[k];
            check(near(high_time, CARRIER_PERIOD / 2.0, TIME_TOLERANCE),
                  $sformatf("lo[%0d] high for %.3f ns", k, high_time));
        end

        for (int k = 1; k < 3; k++) begin
            if (rises[k] < 1 || rises[k - 1] < 1) continue;
            spacing = last_rise[k] - last_rise[k - 1];
            while (spacing < 0.0) spacing += CARRIER_PERIOD;
            check(near(spacing, CLOCK_PERIOD, TIME_TOLERANCE),
                  $sformatf("lo[%0d] rises %.3f ns after lo[%0d], expected one clock", k, spacing, k - 1));
        end
    endtask

    // every illegal state returns to the sequence
    task automatic check_recovery(logic [3:0] state);
        int         clocks = 0;
        int         index;
        logic [3:0] previous;

        test_en = 1'b0;
        @(negedge clk);
        deposit = state;
        force dut.q = deposit;
        #1;
        release dut.q;
        check(dut.q === state, $sformatf("state %b could not be deposited", state));
        check(chop === state[1] && chopb === ~state[1],
              $sformatf("state %b: chop %b, chopb %b", state, chop, chopb));

        while (johnson_index(dut.q) < 0 && clocks < 8) begin
            clock_and_settle();
            clocks++;
        end
        check(clocks <= 4, $sformatf("state %b: no legal state within four clocks (%0d)", state, clocks));
        if (johnson_index(dut.q) < 0) return;

        for (int step = 0; step < 8; step++) begin
            previous = dut.q;
            clock_and_settle();
            index = johnson_index(dut.q);
            check(index == (johnson_index(previous) + 1) % 8,
                  $sformatf("state %b: left %b for %b on recovery", state, previous, dut.q));
            check(lo === dut.q[2:0] && lob === ~dut.q[2:0],
                  $sformatf("state %b: lo %b, lob %b in state %b", state, lo, lob, dut.q));
            check_commutator($sformatf("state %b, recovered to %b", state, dut.q));
        end
    endtask

    // test mode holds every lo high, opens lob of the selected quad alone, and holds chop
    task automatic check_test_mode_lines();
        logic [2:0] expected_lob;

        restart();
        test_en = 1'b1;
        chop_edges = 0;
        chopb_edges = 0;
        for (int select = 0; select < 4; select++) begin
            test_sel = 2'(select);
            for (int k = 0; k < 3; k++) expected_lob[k] = (select != k);
            for (int step = 0; step < 8; step++) begin
                clock_and_settle();
                check(lo === 3'b111, $sformatf("test_sel %0d, state %b: lo %b", select, dut.q, lo));
                check(lob === expected_lob,
                      $sformatf("test_sel %0d, state %b: lob %b, expected %b", select, dut.q, lob, expected_lob));
                check_commutator_held($sformatf("test_sel %0d, state %b", select, dut.q));
            end

            // illegal states too, before the counter has recovered from them
            for (int state = 0; state < 16; state++) begin
                if (johnson_index(4'(state)) >= 0) continue;
                @(negedge clk);
                deposit = 4'(state);
                force dut.q = deposit;
                #1;
                release dut.q;
                check(lo === 3'b111 && lob === expected_lob,
                      $sformatf("test_sel %0d, state %b: lo %b, lob %b", select, dut.q, lo, lob));
                check_commutator_held($sformatf("test_sel %0d, state %b", select, dut.q));
            end
        end
        check(chop_edges == 0 && chopb_edges == 0,
              $sformatf("chop switched %0d times and chopb %0d times in test mode", chop_edges, chopb_edges));

        // leaving test mode from a legal state hands chop back to lo[1]
        repeat (4) clock_and_settle();
        test_en = 1'b0;
        test_sel = 2'd0;
        #1;
        check(johnson_index(dut.q) >= 0, $sformatf("state %b after test mode", dut.q));
        check(chop === lo[1] && chopb === ~lo[1],
              $sformatf("leaving test mode in state %b: chop %b, chopb %b", dut.q, chop, chopb));
    endtask

    // settled output with the carrier started at the first rise of lo[1]
    task automatic demodulate(real amplitude, output real mean, output bit started);
        real edge_time;

        test_en = 1'b0;
        restart();
        started = 1'b0;
        for (int step = 0; step < 16 && !started; step++) begin
            @(posedge clk);
            edge_time = $realtime;
            #1;
            started = (lo[1] === 1'b1);
        end
        check(started, "lo[1] never rose after reset");
        mean = 0.0;
        if (!started) return;

        carrier_start = edge_time;
        carrier_amplitude = amplitude;
        carrier_on = 1'b1;
        #(SETTLE_TIME - ($realtime - edge_time));
        mean_output(mean);
        carrier_on = 1'b0;
    endtask

    // signed gain of one test-mode select from two opposite dc inputs
    task automatic test_mode_gain(int select, output real gain);
        real positive;
        real negative;

        restart();
        test_en = 1'b1;
        test_sel = 2'(select);
        dc_level = DC_INPUT;
        #(SETTLE_TIME);
        mean_output(positive);
        dc_level = -DC_INPUT;
        #(SETTLE_TIME);
        mean_output(negative);
        gain = (positive - negative) / (2.0 * DC_INPUT);
        dc_level = 0.0;
        test_en = 1'b0;
        test_sel = 2'd0;
    endtask

    initial begin
        real gain [4];
        real in_phase;
        real inverted;
        real predicted;
        bit  started_in_phase;
        bit  started_inverted;
        int  illegal_states;

        $timeformat(-9, 1, " ns", 0);
        check_sequence();
        check_test_mode_lines();

        restart();
        illegal_states = 0;
        for (int state = 0; state < 16; state++) begin
            if (johnson_index(4'(state)) >= 0) continue;
            check_recovery(4'(state));
            illegal_states++;
        end
        check(illegal_states == 8, $sformatf("%0d illegal states tried, expected 8", illegal_states));

        for (int select = 0; select < 4; select++) begin
            test_mode_gain(select, gain[select]);
            $display("test_sel %0d: gain %.4f V/V", select, gain[select]);
        end
        check(gain[0] > 0.0 && gain[1] > 0.0 && gain[2] > 0.0, "a test-mode path gain is not positive");
        check(near(gain[2], gain[0], 0.05 * gain[0]), "outer path gains differ by more than 5 %");
        check(gain[1] > 1.3 * gain[0] && gain[1] < 1.5 * gain[0], "middle path is not about 1.4 times path a");
        check(gain[1] > 1.3 * gain[2] && gain[1] < 1.5 * gain[2], "middle path is not about 1.4 times path c");
        check(near(gain[3], 0.0, 0.01 * gain[0]), "test_sel 3 leaves a path through");

        demodulate(AMPLITUDE, in_phase, started_in_phase);
        demodulate(-AMPLITUDE, inverted, started_inverted);
        $display("demodulated output: %.4f V in phase with lo[1], %.4f V inverted", in_phase, inverted);
        if (started_in_phase && started_inverted) begin
            check(in_phase > 0.0, "output not positive for a carrier in phase with lo[1]");
            check(inverted < 0.0, "output not negative for an inverted carrier");

            // a square wave in phase with the carrier passes 2/pi of its peak, and one 45 degrees off passes cos(45) of that
            predicted = 2.0 / PI * AMPLITUDE * (gain[1] + (gain[0] + gain[2]) * $cos(PI / 4.0));
            check((in_phase - inverted) / 2.0 > 0.8 * predicted && (in_phase - inverted) / 2.0 < 1.2 * predicted,
                  $sformatf("demodulated amplitude %.4f V against %.4f V from the test-mode gains",
                            (in_phase - inverted) / 2.0, predicted));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
