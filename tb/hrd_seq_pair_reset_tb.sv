`timescale 1ns / 1ps

module hrd_seq_pair_reset_tb;

    localparam real CLOCK_PERIOD = 12500.0;
    localparam real NEAR_EDGE = 0.003;
    localparam int  HOLD_CLOCKS = 3;
    localparam int  RUN_CLOCKS = 24;
    localparam int  PHASES = 12;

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

    int unknown_outputs = 0;
    int run_unknowns = 0;
    bit checking = 1'b0;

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

    wire [15:0] lines = {sin_chopb, sin_chop, sin_lob, sin_lo, cos_chopb, cos_chop, cos_lob, cos_lo};

    // release times after a rising clock edge, a few ps either side of both edges among them
    function automatic real release_offset(int phase);
        case (phase)
            0:       return NEAR_EDGE;
            1:       return 0.125 * CLOCK_PERIOD;
            2:       return 0.25 * CLOCK_PERIOD;
            3:       return 0.375 * CLOCK_PERIOD;
            4:       return 0.5 * CLOCK_PERIOD - NEAR_EDGE;
            5:       return 0.5 * CLOCK_PERIOD + NEAR_EDGE;
            6:       return 0.625 * CLOCK_PERIOD;
            7:       return 0.75 * CLOCK_PERIOD;
            8:       return 0.875 * CLOCK_PERIOD;
            9:       return CLOCK_PERIOD - NEAR_EDGE;
            10:      return 2.0 * NEAR_EDGE;
            default: return CLOCK_PERIOD - 2.0 * NEAR_EDGE;
        endcase
    endfunction

    task automatic sample();
        for (int k = 0; k < 16; k++)
            if ($isunknown(lines[k])) run_unknowns++;
    endtask

    // every output change and every clock edge is a sample
    always @(lines, clk) if (checking) sample();

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // rst_n goes from unknown to low at power-up, because an initial value gives the
        // behavioural flip-flops no negedge and they would wait for a clock to reset
        rst_n = 1'b0;

        // the flip-flops power up unknown, so sampling starts once the held reset has reached them
        #20;
        checking = 1'b1;
        sample();

        for (int phase = 0; phase < PHASES; phase++) begin
            run_unknowns = 0;
            rst_n = 1'b0;
            repeat (HOLD_CLOCKS) @(posedge clk);
            #(release_offset(phase));
            rst_n = 1'b1;
            repeat (RUN_CLOCKS) @(posedge clk);
            @(negedge clk);
            $display("release %t after a rising clock edge: %0d unknown output samples",
                     release_offset(phase) * 1.0, run_unknowns);
            unknown_outputs += run_unknowns;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
