`timescale 1ns / 1ps

module hrd_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic test_sel0,
    input  logic test_sel1,
    output logic lo0,
    output logic lo1,
    output logic lo2,
    output logic chop,
    output logic lob0_n,
    output logic lob1_n,
    output logic lob2_n,
    output logic chopb_n
);

    logic [2:0] lo;
    logic [2:0] lob;
    logic       chopb;

    hrd_seq_logic sequence_logic (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .test_sel ({test_sel1, test_sel0}),
        .lo       (lo),
        .lob      (lob),
        .chop     (chop),
        .chopb    (chopb)
    );

    // d_cosim holds every output at 0 through the operating point, before Icarus has run,
    // so lob and chopb leave inverted and their bridge inverts them back; they then start
    // high, as in reset
    assign {lo2, lo1, lo0} = lo;
    assign {lob2_n, lob1_n, lob0_n} = ~lob;
    assign chopb_n = ~chopb;

endmodule
