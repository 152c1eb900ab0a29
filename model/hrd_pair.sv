`timescale 1ns / 1ps

module hrd_pair_model #(
    parameter real SIN_GM_A = 4.12e-6,
    parameter real SIN_GM_B = 5.76e-6,
    parameter real SIN_GM_C = 4.12e-6,
    parameter real SIN_RT   = 268.0e3,
    parameter real SIN_FP   = 10.5e3,
    parameter real SIN_VOCM = 0.9,
    parameter real SIN_VOS  = 0.0,
    parameter real COS_GM_A = 4.12e-6,
    parameter real COS_GM_B = 5.76e-6,
    parameter real COS_GM_C = 4.12e-6,
    parameter real COS_RT   = 268.0e3,
    parameter real COS_FP   = 10.5e3,
    parameter real COS_VOCM = 0.9,
    parameter real COS_VOS  = 0.0,
    parameter real STEP     = 50.0e-9
) (
    input  real        vsin,
    input  real        vcos,
    input  logic [2:0] lo,
    input  logic [2:0] lob,
    output real        sin_outp,
    output real        sin_outn,
    output real        cos_outp,
    output real        cos_outn
);

    // one counter, so both channels switch on the same lo and lob
    hrd_channel_model #(
        .GM_A(SIN_GM_A), .GM_B(SIN_GM_B), .GM_C(SIN_GM_C), .RT(SIN_RT), .FP(SIN_FP),
        .VOCM(SIN_VOCM), .VOS(SIN_VOS), .STEP(STEP)
    ) sin_channel (
        .vin  (vsin),
        .lo   (lo),
        .lob  (lob),
        .outp (sin_outp),
        .outn (sin_outn)
    );

    hrd_channel_model #(
        .GM_A(COS_GM_A), .GM_B(COS_GM_B), .GM_C(COS_GM_C), .RT(COS_RT), .FP(COS_FP),
        .VOCM(COS_VOCM), .VOS(COS_VOS), .STEP(STEP)
    ) cos_channel (
        .vin  (vcos),
        .lo   (lo),
        .lob  (lob),
        .outp (cos_outp),
        .outn (cos_outn)
    );

endmodule
