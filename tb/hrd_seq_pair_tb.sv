`timescale 1ns / 1ps

module hrd_seq_pair_tb;

    localparam real CLOCK_PERIOD = 12500.0;
    localparam real SETTLE = 50.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [1:0] test_sel = 2'd0;
    wire  [2:0] sin_lo;
    wire  [2:0] sin_lob;
    wire        sin_chop;
    wire        sin_chopb;
    wire  [2:0] cos_lo;
    wire  [2:0] cos_lob;
    wire        cos_chop;
    wire        cos_chopb;

    int  failures = 0;
    int  comparisons = 0;
    logic [3:0] deposit = 4'b0000;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    hrd_seq_pair dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .test_sel  (test_sel),
        .sin_lo    (sin_lo),
        .sin_lob   (sin_lob),
        .sin_chop  (sin_chop),
        .sin_chopb (sin_chopb),
        .cos_lo    (cos_lo),
        .cos_lob   (cos_lob),
        .cos_chop  (cos_chop),
        .cos_chopb (cos_chopb)
    );

    wire [7:0] sin_lines = {sin_chopb, sin_chop, sin_lob, sin_lo};
    wire [7:0] cos_lines = {cos_chopb, cos_chop, cos_lob, cos_lo};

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

    task automatic check(bit condition, string message);
        if (!condition) begin
            failures++;
            $display("error at %t: %s", $realtime, message);
        end
    endtask

    // both channels after every clock edge, settled, in every mode and in reset
    always @(clk) begin
        #(SETTLE);
        comparisons++;
        check(cos_lines === sin_lines && !$isunknown(sin_lines),
              $sformatf("sin lines %b, cos lines %b (chopb, chop, lob, lo)", sin_lines, cos_lines));
    end

    task automatic clock_and_settle();
        @(posedge clk);
        #(SETTLE + 1.0);
    endtask

    // the sin channel's lines in a Johnson state, outside test mode
    task automatic check_state(logic [3:0] state, string where);
        check(sin_lo === state[2:0] && sin_lob === ~state[2:0],
              $sformatf("%s: lo %b, lob %b, expected %b, %b", where, sin_lo, sin_lob, state[2:0], ~state[2:0]));
        check(sin_chop === state[1] && sin_chopb === ~state[1],
              $sformatf("%s: chop %b, chopb %b with lo[1] %b", where, sin_chop, sin_chopb, state[1]));
    endtask

    // reset and test mode hold chop low and chopb high
    task automatic check_reset_lines(string where);
        check(sin_lo === 3'b000 && sin_lob === 3'b111 && sin_chop === 1'b0 && sin_chopb === 1'b1,
              $sformatf("%s: lo %b, lob %b, chop %b, chopb %b", where, sin_lo, sin_lob, sin_chop, sin_chopb));
    endtask

    // reset held for some clocks, then released in the low half of the clock
    task automatic restart();
        rst_n = 1'b0;
        repeat (3) begin
            clock_and_settle();
            if (!test_en) check_reset_lines("in reset");
        end
        @(negedge clk);
        #(CLOCK_PERIOD / 4.0);
        rst_n = 1'b1;
    endtask

    task automatic check_sequence();
        test_en = 1'b0;
        restart();
        for (int step = 1; step <= 32; step++) begin
            clock_and_settle();
            check_state(johnson_state(step), $sformatf("clock %0d after reset", step));
        end
    endtask

    // every lo high and lob open on the selected quad alone, in every state, and in reset
    task automatic check_test_mode();
        logic [2:0] expected_lob;

        test_en = 1'b0;
        restart();
        test_en = 1'b1;
        for (int select = 0; select < 4; select++) begin
            test_sel = 2'(select);
            for (int k = 0; k < 3; k++) expected_lob[k] = (select != k);
            for (int step = 0; step < 8; step++) begin
                clock_and_settle();
                check(sin_lo === 3'b111 && sin_lob === expected_lob && sin_chop === 1'b0 && sin_chopb === 1'b1,
                      $sformatf("test_sel %0d: lo %b, lob %b, chop %b, chopb %b, expected lob %b",
                                select, sin_lo, sin_lob, sin_chop, sin_chopb, expected_lob));
            end
            rst_n = 1'b0;
            clock_and_settle();
            check(sin_lo === 3'b111 && sin_lob === expected_lob && sin_chop === 1'b0 && sin_chopb === 1'b1,
                  $sformatf("test_sel %0d in reset: lo %b, lob %b, chop %b, chopb %b",
                            select, sin_lo, sin_lob, sin_chop, sin_chopb));
            rst_n = 1'b1;
        end
        test_en = 1'b0;
        test_sel = 2'd0;
    endtask

`ifndef GATES
    // each illegal state returns to the sequence within four clocks, on both channels alike;
    // the gate netlist has no state register of this name, so only the RTL runs it
    task automatic check_recovery(logic [3:0] state);
        int         clocks = 0;
        logic [3:0] previous;

        test_en = 1'b0;
        @(negedge clk);
        deposit = state;
        force dut.sequence_logic.q = deposit;
        #(SETTLE);
        release dut.sequence_logic.q;
        check_state(state, $sformatf("state %b deposited", state));
        check(cos_lines === sin_lines, $sformatf("state %b: cos lines %b, sin lines %b", state, cos_lines, sin_lines));

        while (johnson_index(dut.sequence_logic.q) < 0 && clocks < 8) begin
            clock_and_settle();
            clocks++;
        end
        check(clocks <= 4, $sformatf("state %b: no legal state within four clocks (%0d)", state, clocks));
        if (johnson_index(dut.sequence_logic.q) < 0) return;

        for (int step = 0; step < 8; step++) begin
            previous = dut.sequence_logic.q;
            clock_and_settle();
            check(johnson_index(dut.sequence_logic.q) == (johnson_index(previous) + 1) % 8,
                  $sformatf("state %b: left %b for %b on recovery", state, previous, dut.sequence_logic.q));
            check_state(dut.sequence_logic.q, $sformatf("state %b, recovered to %b", state, dut.sequence_logic.q));
        end
    endtask
`endif

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // an initial value gives the behavioural flip-flops no negedge of rst_n, so it is set here
        rst_n = 1'b0;
        check_sequence();
        check_test_mode();
        check_sequence();

`ifndef GATES
        for (int state = 0; state < 16; state++)
            if (johnson_index(4'(state)) < 0) check_recovery(4'(state));
`endif

        rst_n = 1'b0;
        repeat (2) clock_and_settle();
        check_reset_lines("held in reset at the end");

        // one comparison at every clock edge so far
        check(comparisons >= $rtoi($realtime / (CLOCK_PERIOD / 2.0)) - 1,
              $sformatf("%0d comparisons of the channels in %.0f clocks", comparisons, $realtime / CLOCK_PERIOD));
        $display("channel comparisons = %0d", comparisons);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
