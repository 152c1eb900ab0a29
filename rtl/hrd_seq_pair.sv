`timescale 1ns / 1ps

module hrd_seq_pair (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    output logic [2:0] sin_lo,
    output logic [2:0] sin_lob,
    output logic       sin_chop,
    output logic       sin_chopb,
    output logic [2:0] cos_lo,
    output logic [2:0] cos_lob,
    output logic       cos_chop,
    output logic       cos_chopb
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

    // each channel keeps the drivers of hrd_seq, so its quads and sink commutator see the
    // signed-off channel's drive; the two channels share only the logic's outputs
    for (genvar k = 0; k < 3; k++) begin : sin_drivers
        sky130_fd_sc_hd__buf_4 lo_driver  (.A(lo_logic[k]),  .X(sin_lo[k]));
        sky130_fd_sc_hd__buf_4 lob_driver (.A(lob_logic[k]), .X(sin_lob[k]));
    end
    sky130_fd_sc_hd__buf_2 sin_chop_driver  (.A(chop_logic),  .X(sin_chop));
    sky130_fd_sc_hd__buf_2 sin_chopb_driver (.A(chopb_logic), .X(sin_chopb));

    for (genvar k = 0; k < 3; k++) begin : cos_drivers
        sky130_fd_sc_hd__buf_4 lo_driver  (.A(lo_logic[k]),  .X(cos_lo[k]));
        sky130_fd_sc_hd__buf_4 lob_driver (.A(lob_logic[k]), .X(cos_lob[k]));
    end
    sky130_fd_sc_hd__buf_2 cos_chop_driver  (.A(chop_logic),  .X(cos_chop));
    sky130_fd_sc_hd__buf_2 cos_chopb_driver (.A(chopb_logic), .X(cos_chopb));

endmodule
