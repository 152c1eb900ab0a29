`timescale 1ns / 1ps

module hrd_channel_run #(
    parameter real GM_A = 4.12e-6,
    parameter real GM_B = 5.76e-6,
    parameter real GM_C = 4.12e-6,
    parameter real RT   = 268.0e3,
    parameter real FP   = 10.5e3,
    parameter real VOCM = 0.9,
    parameter real VOS  = 0.0
);

    localparam real PI = 3.141592653589793;
    localparam real FCAR = 10.0e3;
    localparam real TCLK = 12.5e-6;
    localparam real TREL = 50.0e-6;
    localparam real TLO1 = 68.75e-6;
    localparam real STEP = 50.0e-9;
    localparam int  SAMPLE_STEPS = 5;
    localparam real SEGMENT = 0.2e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] lo;
    logic [2:0] lob;
    real        vin = 0.0;
    real        outp;
    real        outn;

    hrd_seq_logic sequence_logic (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (1'b0),
        .test_sel (2'b00),
        .lo       (lo),
        .lob      (lob)
    );

    hrd_channel_model #(
        .GM_A(GM_A), .GM_B(GM_B), .GM_C(GM_C), .RT(RT), .FP(FP), .VOCM(VOCM), .VOS(VOS), .STEP(STEP)
    ) channel (
        .vin  (vin),
        .lo   (lo),
        .lob  (lob),
        .outp (outp),
        .outn (outn)
    );

    // rising edges at TCLK/2 + k TCLK, as in the transistor benches
    initial begin
        #(TCLK / 2.0 * 1.0e9);
        forever begin
            clk = 1'b1;
            #(TCLK / 2.0 * 1.0e9) clk = 1'b0;
            #(TCLK / 2.0 * 1.0e9);
        end
    end

    initial #(TREL * 1.0e9) rst_n = 1'b1;

    // stimuli, each a function of the carrier phase from lo1's first rise
    typedef enum int {GAIN, HR, ORDER, STEP_ENVELOPE, ROTATION} stimulus_t;

    string     name;
    stimulus_t stimulus;
    real   amp = 0.2;
    real   stop;
    int    order = 1;
    real   theta_rate = 50.0;
    real   h3 = 0.0;
    real   h5 = 0.0;

    function automatic real carrier(input real n, input real t, input real shift);
        return $sin(2.0 * PI * n * FCAR * (t - TLO1) + shift);
    endfunction

    function automatic real input_at(input real t);
        real start;
        int  segment;
        case (stimulus)
            GAIN: return t < TLO1 + 0.15e-3 ? 0.0 : amp * carrier(1, t, 0.0);
            HR: begin
                // zero, then 3, 5 and 1 times the carrier at 0 and 90 degrees
                start = TLO1 + 0.1e-3;
                segment = t < start ? -1 : $rtoi((t - start) / SEGMENT);
                case (segment)
                    1: return amp * carrier(3, t, 0.0);
                    2: return amp * carrier(3, t, PI / 2.0);
                    3: return amp * carrier(5, t, 0.0);
                    4: return amp * carrier(5, t, PI / 2.0);
                    5: return amp * carrier(1, t, 0.0);
                    6: return amp * carrier(1, t, PI / 2.0);
                    default: return 0.0;
                endcase
            end
            ORDER: begin
                // zero, then order times the carrier at 0 and 90 degrees
                start = TLO1 + 0.2e-3;
                segment = t < start ? -1 : $rtoi((t - start) / SEGMENT);
                case (segment)
                    1: return amp * carrier(order, t, 0.0);
                    2: return amp * carrier(order, t, PI / 2.0);
                    default: return 0.0;
                endcase
            end
            STEP_ENVELOPE: return (t < TLO1 + 0.5e-3 ? amp : -amp) * carrier(1, t, 0.0);
            ROTATION: begin
                // one electrical turn from lo1's first rise, with the winding's odd harmonics
                if (t < TLO1)
                    return 0.0;
                return amp * $sin(2.0 * PI * theta_rate * (t - TLO1))
                       * (carrier(1, t, 0.0) + h3 * carrier(3, t, 0.0) + h5 * carrier(5, t, 0.0));
            end
        endcase
        return 0.0;
    endfunction

    integer file;
    string  path;
    int     steps;

    // +stimulus= picks the input, +out= names the file of sampled outputs
    initial begin
        if (!$value$plusargs("stimulus=%s", name) || !$value$plusargs("out=%s", path)) begin
            $display("+stimulus= and +out= are needed");
            $fatal(1);
        end
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("order=%d", order));
        void'($value$plusargs("rate=%f", theta_rate));
        void'($value$plusargs("h3=%f", h3));
        void'($value$plusargs("h5=%f", h5));
        if (name == "gain") begin
            stimulus = GAIN;
            stop = TLO1 + 0.45e-3;
        end else if (name == "hr") begin
            stimulus = HR;
            stop = 1.56875e-3;
        end else if (name == "order") begin
            stimulus = ORDER;
            stop = TLO1 + 0.2e-3 + 3.0 * SEGMENT;
        end else if (name == "step") begin
            stimulus = STEP_ENVELOPE;
            stop = 2.56875e-3;
        end else if (name == "rotation") begin
            stimulus = ROTATION;
            stop = TLO1 + 1.0 / theta_rate;
        end else begin
            $display("unknown stimulus %s", name);
            $fatal(1);
        end

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot open %s", path);
            $fatal(1);
        end
        $fdisplay(file, "time v(outp) v(outn)");
        // the input moves once a model step, and every fifth step is written
        for (steps = 0; steps * STEP <= stop + STEP / 2.0; steps++) begin
            vin = input_at(steps * STEP);
            if (steps % SAMPLE_STEPS == 0)
                $fdisplay(file, "%.9e %.9e %.9e", steps * STEP, outp, outn);
            #(STEP * 1.0e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
