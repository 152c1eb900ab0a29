`timescale 1ns / 1ps

module hrd_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    output logic [2:0] lo,
    output logic [2:0] lob,
    output logic       chop,
    output logic       chopb
);

    logic       clk_buffered;
    logic [2:0] lo_logic;
    logic [2:0] lob_logic;
    logic       chop_logic;
    logic       chopb_logic;

    // the clock pin has 5 ns edges, slow enough for data to race through a flip-flop,
    // so a kit clock buffer sharpens them ahead of the counter
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk), .X(clk_buffered));

    hrd_seq_logic sequence_logic (
        .clk      (clk_buffered),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .test_sel (test_sel),
        .lo       (lo_logic),
        .lob      (lob_logic),
        .chop     (chop_logic),
        .chopb    (chopb_logic)
    );

    // a lo line carries two quad switch gates of 92 fF and at most 50 fF of wire, 0.233 pF,
    // past the 0.149 pF that buf_2 is rated for at ss_n40C_1v60, so every line gets a buf_4
    // (0.259 pF); a buf_6 costs the channel benches about a tenth more run time for its
    // sharper edges
    for (genvar k = 0; k < 3; k++) begin : drivers
        sky130_fd_sc_hd__buf_4 lo_driver  (.A(lo_logic[k]),  .X(lo[k]));
        sky130_fd_sc_hd__buf_4 lob_driver (.A(lob_logic[k]), .X(lob[k]));
    end

    // the sink commutator's own drivers leave lo1 with the load of lo0 and lo2
    sky130_fd_sc_hd__buf_2 chop_driver  (.A(chop_logic),  .X(chop));
    sky130_fd_sc_hd__buf_2 chopb_driver (.A(chopb_logic), .X(chopb));

endmodule
