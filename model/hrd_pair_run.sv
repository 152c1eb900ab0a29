`timescale 1ns / 1ps

module hrd_pair_run #(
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
    parameter real COS_VOS  = 0.0
);

    localparam real PI = 3.141592653589793;
    localparam real FCAR = 10.0e3;
    localparam real TCLK = 12.5e-6;
    localparam real TREL = 50.0e-6;
    localparam real TLO1 = 68.75e-6;
    localparam real STEP = 50.0e-9;
    localparam int  SAMPLE_STEPS = 5;
    localparam real SEGMENT = 0.2e-3;
    localparam real LEAD = 0.3e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] lo;
    logic [2:0] lob;
    real        vsin = 0.0;
    real        vcos = 0.0;
    real        sin_outp;
    real        sin_outn;
    real        cos_outp;
    real        cos_outn;

    hrd_seq_logic sequence_logic (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (1'b0),
        .test_sel (2'b00),
        .lo       (lo),
        .lob      (lob)
    );

    hrd_pair_model #(
        .SIN_GM_A(SIN_GM_A), .SIN_GM_B(SIN_GM_B), .SIN_GM_C(SIN_GM_C), .SIN_RT(SIN_RT), .SIN_FP(SIN_FP),
        .SIN_VOCM(SIN_VOCM), .SIN_VOS(SIN_VOS),
        .COS_GM_A(COS_GM_A), .COS_GM_B(COS_GM_B), .COS_GM_C(COS_GM_C), .COS_RT(COS_RT), .COS_FP(COS_FP),
        .COS_VOCM(COS_VOCM), .COS_VOS(COS_VOS), .STEP(STEP)
    ) pair (
        .vsin     (vsin),
        .vcos     (vcos),
        .lo       (lo),
        .lob      (lob),
        .sin_outp (sin_outp),
        .sin_outn (sin_outn),
        .cos_outp (cos_outp),
        .cos_outn (cos_outn)
    );

    initial begin
        #(TCLK / 2.0 * 1.0e9);
        forever begin
            clk = 1'b1;
            #(TCLK / 2.0 * 1.0e9) clk = 1'b0;
            #(TCLK / 2.0 * 1.0e9);
        end
    end

    initial #(TREL * 1.0e9) rst_n = 1'b1;

    typedef enum int {GAIN, ANGLES, TURN} stimulus_t;

    string     name;
    stimulus_t stimulus;
    real   amp = 0.2;
    real   stop;
    real   theta_rate = 50.0;
    real   h3 = 0.0;
    real   h5 = 0.0;

    // the rotor angles of the pair bench, one 0.2 ms segment each from lo1's first rise
    real   angles [8] = '{0.0, 180.0, 45.0, 90.0, 315.0, 270.0, 135.0, 225.0};

    function automatic real carrier(input real n, input real t);
        return $sin(2.0 * PI * n * FCAR * (t - TLO1));
    endfunction

    // rotor angle in radians at time t, and the winding's carrier with its harmonics
    function automatic real theta_at(input real t);
        int segment;
        case (stimulus)
            ANGLES: begin
                segment = $rtoi((t - TLO1) / SEGMENT);
                return angles[segment > 7 ? 7 : segment] * PI / 180.0;
            end
            TURN: return t < TLO1 + LEAD ? 0.0 : 2.0 * PI * theta_rate * (t - TLO1 - LEAD);
            default: return PI / 4.0;
        endcase
    endfunction

    function automatic real envelope(input real t);
        if (t < TLO1)
            return 0.0;
        if (stimulus == GAIN)
            return t < TLO1 + 0.15e-3 ? 0.0 : amp;
        return amp;
    endfunction

    function automatic real wave(input real t);
        return carrier(1, t) + h3 * carrier(3, t) + h5 * carrier(5, t);
    endfunction

    integer file;
    string  path;
    int     steps;
    real    t;

    initial begin
        if (!$value$plusargs("stimulus=%s", name) || !$value$plusargs("out=%s", path)) begin
            $display("+stimulus= and +out= are needed");
            $fatal(1);
        end
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("rate=%f", theta_rate));
        void'($value$plusargs("h3=%f", h3));
        void'($value$plusargs("h5=%f", h5));
        if (name == "gain") begin
            stimulus = GAIN;
            stop = TLO1 + 0.45e-3;
        end else if (name == "angles") begin
            stimulus = ANGLES;
            stop = TLO1 + 8.0 * SEGMENT;
        end else if (name == "turn") begin
            stimulus = TURN;
            // the turn starts once the channels have settled at zero degrees
            stop = TLO1 + LEAD + 1.0 / theta_rate;
        end else begin
            $display("unknown stimulus %s", name);
            $fatal(1);
        end

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot open %s", path);
            $fatal(1);
        end
        $fdisplay(file, "time v(outp) v(outn) v(cos_outp) v(cos_outn)");
        // in the gain stimulus both windings carry the carrier at full scale; otherwise the
        // sin winding carries sin(theta) and the cos winding cos(theta) of it
        for (steps = 0; steps * STEP <= stop + STEP / 2.0; steps++) begin
            t = steps * STEP;
            if (stimulus == GAIN) begin
                vsin = envelope(t) * wave(t);
                vcos = vsin;
            end else begin
                vsin = envelope(t) * $sin(theta_at(t)) * wave(t);
                vcos = envelope(t) * $cos(theta_at(t)) * wave(t);
            end
            if (steps % SAMPLE_STEPS == 0)
                $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e", t, sin_outp, sin_outn, cos_outp, cos_outn);
            #(STEP * 1.0e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
