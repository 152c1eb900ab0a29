`timescale 1ns / 1ps

module hrd_seq_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    output logic [2:0] lo,
    output logic [2:0] lob,
    output logic       chop,
    output logic       chopb
);

    logic [3:0] q;
    logic       legal;

    // the eight Johnson states are runs of ones or runs of zeros from q[0]
    always_comb begin
        case (q)
            4'b0000, 4'b0001, 4'b0011, 4'b0111,
            4'b1111, 4'b1110, 4'b1100, 4'b1000: legal = 1'b1;
            default:                            legal = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 4'b0000;
        else if (legal)
            q <= {q[2:0], ~q[3]};
        else
            q <= 4'b0000;
    end

    // test mode: the selected quad passes straight, the others conduct both ways
    always_comb begin
        for (int k = 0; k < 3; k++) begin
            if (test_en) begin
                lo[k]  = 1'b1;
                lob[k] = (test_sel != 2'(k));
            end else begin
                lo[k]  = q[k];
                lob[k] = ~q[k];
            end
        end
    end

    // sink commutator at lo1's timing; held in the reset state in test mode, where the
    // tester's two opposite inputs cancel the sinks' offset
    assign chop  = !test_en && q[1];
    assign chopb = !chop;

endmodule
