`timescale 1ns / 1ps

module hrd_channel_model #(
    parameter real GM_A = 4.12e-6,   // S, path a, switched by lo[0]
    parameter real GM_B = 5.76e-6,   // S, path b, switched by lo[1]
    parameter real GM_C = 4.12e-6,   // S, path c, switched by lo[2]
    parameter real RT   = 268.0e3,   // ohm, summing-stage transimpedance
    parameter real FP   = 10.5e3,    // Hz, summing-stage pole
    parameter real VOCM = 0.9,       // V
    parameter real VOS  = 0.0,       // V, differential output offset
    parameter real STEP = 50.0e-9    // s
) (
    input  real        vin,
    input  logic [2:0] lo,
    input  logic [2:0] lob,
    output real        outp,
    output real        outn
);

    localparam real PI = 3.141592653589793;
    localparam real TAU = 1.0 / (2.0 * PI * FP);
    localparam real ALPHA = 1.0 - $exp(-STEP / TAU);

    real gm [3] = '{GM_A, GM_B, GM_C};
    real isum;
    real vout = 0.0;

    // quad sign: +1 through the lo switches, -1 through the lob switches, 0 with both on
    function automatic real quad(input logic on, input logic onb);
        return (on && !onb) ? 1.0 : (!on && onb) ? -1.0 : 0.0;
    endfunction

    // isum = sum_k gm_k s_k(t) vin(t)
    always @* begin
        isum = 0.0;
        for (int k = 0; k < 3; k++)
            isum += gm[k] * quad(lo[k], lob[k]) * vin;
    end

    // tau dvout/dt = RT isum - vout, exact for isum held over a step
    always #(STEP * 1.0e9) vout += ALPHA * (RT * isum - vout);

    assign outp = VOCM + (vout + VOS) / 2.0;
    assign outn = VOCM - (vout + VOS) / 2.0;

endmodule
