// freshtrim real-number model
`timescale 1ns / 1ps

module ftr_model (
    input  real        vid,    // vip - vin at the pins, V
    input  logic       run, orst, lclk, half,
    input  logic       g4,     // gain 4 while run is high
    input  logic [6:0] trim,
    output real        vod,    // vop - von, V
    output logic       cmp
);

    // Fixed step of the discrete-time loop, in ns
    localparam real STEP_NS = 1.0;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real PI = 3.14159265358979;

    // Typical defaults, typed from the model bench at tt with ftr_amp
    // extracted. A parameter file replaces them.
    // The OTA is A(s) = a0 (1 + s/wz) / ((1 + s/w1) (1 + s/(Q w0) + s^2/w0^2)),
    // a least-squares fit of the closed loop to the transistors' loop sweep.
    // A negative zero frequency is a zero in the right half-plane.
    real a0 = 17886.5;             // OTA differential DC gain, V/V
    real p1_hz = 2434.9;           // dominant pole
    real pair_hz = 67.87e6;        // natural frequency w0 / 2 pi of the pole pair
    real pair_q = 0.434041;        // quality factor of the pole pair
    real zero_hz = -465.6e6;       // zero
    real beta = 0.333344;          // feedback factor Rin / (Rin + Rf)
    real gain = 1.99957;           // closed-loop DC gain at the pins
    real a3 = -1.0476e-4;          // third-order coefficient, 1/V^2
    real noise_density = 15.737e-9; // input-referred white noise at the OTA input, V/rtHz
    real swing_v = 1.69829;        // clamp of the differential output
    real latch_threshold_v = 0.0;  // decision threshold of the latch

    // Gain 4 has the removable Miller part out and Sg closed, so its loop
    // has poles, beta, distortion and noise of its own. Calibration keeps
    // gain 2's loop.
    real a0_g4 = 16313;
    real p1_g4_hz = 3559.8;
    real pair_g4_hz = 72.8e6;
    real pair_q_g4 = 0.486258;
    real zero_g4_hz = -471.8e6;
    real beta_g4 = 0.200009;
    real gain_g4 = 3.99856;
    real a3_g4 = -1.5384e-4;
    real noise_density_g4 = 13.347e-9;

    real weight_pos [0:5] = '{0.22452e-3, 0.45984e-3, 0.91968e-3, 1.83935e-3, 3.67926e-3, 7.36498e-3};
    real weight_neg [0:5] = '{0.22451e-3, 0.45984e-3, 0.91967e-3, 1.83935e-3, 3.67926e-3, 7.36498e-3};
    real half_pos = 0.11086e-3;    // half-step cell, sign bit low
    real half_neg = 0.11087e-3;    // half-step cell, sign bit high

    // Set by a testbench before reset release
    real offset_v = 0.0;
    bit  noise_on = 1'b1;

    integer seed = 1;

    // Loop state: dominant pole and the pole pair (the output) at this step
    // and the last, and the OTA input at the last step
    real stage1 = 0.0, stage1_last = 0.0;
    real stage2 = 0.0, stage2_last = 0.0;
    real error_last = 0.0;
    // Coefficients of each setting, gain 2 at index 0 and gain 4 at index 1
    real a1_coef [0:1], b1_coef [0:1], noise_sigma [0:1];
    real pair_out1 [0:1], pair_out2 [0:1], pair_in0 [0:1], pair_in1 [0:1], pair_in2 [0:1];
    real loop_stage2 [0:1], loop_stage2_last [0:1], loop_stage1 [0:1], loop_stage1_last [0:1];
    real loop_input [0:1], input_gain [0:1];
    real beta_of [0:1], a3_of [0:1];

    function real correction_v(logic [6:0] code, logic half_on);
        real magnitude;
        magnitude = 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k]) magnitude += code[6] ? weight_neg[k] : weight_pos[k];
        if (half_on) magnitude -= code[6] ? half_neg : half_pos;
        return code[6] ? -magnitude : magnitude;
    endfunction

    // Read one "name value" line into its parameter
    task automatic set_parameter(string name, real value, string where);
        if (name == "a0") a0 = value;
        else if (name == "p1_hz") p1_hz = value;
        else if (name == "pair_hz") pair_hz = value;
        else if (name == "pair_q") pair_q = value;
        else if (name == "zero_hz") zero_hz = value;
        else if (name == "beta") beta = value;
        else if (name == "gain") gain = value;
        else if (name == "a3") a3 = value;
        else if (name == "noise_density") noise_density = value;
        else if (name == "a0_g4") a0_g4 = value;
        else if (name == "p1_g4_hz") p1_g4_hz = value;
        else if (name == "pair_g4_hz") pair_g4_hz = value;
        else if (name == "pair_q_g4") pair_q_g4 = value;
        else if (name == "zero_g4_hz") zero_g4_hz = value;
        else if (name == "beta_g4") beta_g4 = value;
        else if (name == "gain_g4") gain_g4 = value;
        else if (name == "a3_g4") a3_g4 = value;
        else if (name == "noise_density_g4") noise_density_g4 = value;
        else if (name == "swing_v") swing_v = value;
        else if (name == "latch_threshold_v") latch_threshold_v = value;
        else if (name == "half_pos") half_pos = value;
        else if (name == "half_neg") half_neg = value;
        else begin
            for (int k = 0; k < 6; k++) begin
                if (name == $sformatf("weight_pos_%0d", k)) begin
                    weight_pos[k] = value;
                    return;
                end
                if (name == $sformatf("weight_neg_%0d", k)) begin
                    weight_neg[k] = value;
                    return;
                end
            end
            $fatal(1, "ftr_model: %s: unknown parameter '%s'", where, name);
        end
    endtask

    task automatic read_parameters(string path);
        int handle, count, number;
        string line, name, text, where;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "ftr_model: cannot read parameter file %s", path);
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            where = $sformatf("%s:%0d", path, number);
            name = "";
            text = "";
            count = $sscanf(line, "%s %s", name, text);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (count < 2) $fatal(1, "ftr_model: %s: no value for '%s'", where, name);
            if ($sscanf(text, "%f", value) != 1)
                $fatal(1, "ftr_model: %s: value '%s' of '%s' is not a number", where, text, name);
            set_parameter(name, value, where);
        end
        $fclose(handle);
        $display("ftr_model: parameters from %s", path);
    endtask

    // Bilinear coefficients, s = K (1 - 1/z) / (1 + 1/z) with K = 2 / STEP_S.
    // Dominant pole with the DC gain, stage1 = a0 / (1 + s/w1) error:
    //   stage1[n] = a1 stage1[n-1] + b1 (error[n] + error[n-1])
    // Pole pair with the zero, stage2 = (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) stage1:
    //   stage2[n] = -pair_out1 stage2[n-1] - pair_out2 stage2[n-2]
    //               + pair_in0 stage1[n] + pair_in1 stage1[n-1] + pair_in2 stage1[n-2]
    task automatic setup_loop(int index, real dc_gain, real pole_hz, real natural_hz, real quality,
                              real zero_freq_hz, real feedback, real closed_gain, real third, real density);
        real rate, omega1, tau_zero, coef1, coef2, leading, denominator;
        rate = 2.0 / STEP_S;
        omega1 = 2.0 * PI * pole_hz;
        a1_coef[index] = (rate - omega1) / (rate + omega1);
        b1_coef[index] = dc_gain * omega1 / (rate + omega1);

        tau_zero = 1.0 / (2.0 * PI * zero_freq_hz);
        coef1 = 1.0 / (quality * 2.0 * PI * natural_hz);
        coef2 = 1.0 / (2.0 * PI * natural_hz) ** 2;
        leading = 1.0 + coef1 * rate + coef2 * rate * rate;
        pair_out1[index] = (2.0 - 2.0 * coef2 * rate * rate) / leading;
        pair_out2[index] = (1.0 - coef1 * rate + coef2 * rate * rate) / leading;
        pair_in0[index] = (1.0 + tau_zero * rate) / leading;
        pair_in1[index] = 2.0 / leading;
        pair_in2[index] = (1.0 - tau_zero * rate) / leading;

        // spread the white density over 0 to 1/(2 STEP_S)
        noise_sigma[index] = density * $sqrt(1.0 / (2.0 * STEP_S));

        // close the loop: error[n] = input[n] - beta stage2[n], solved for stage2[n]
        denominator = 1.0 + pair_in0[index] * b1_coef[index] * feedback;
        loop_stage2[index] = -pair_out1[index] / denominator;
        loop_stage2_last[index] = -pair_out2[index] / denominator;
        loop_stage1[index] = (pair_in1[index] + pair_in0[index] * a1_coef[index]) / denominator;
        loop_stage1_last[index] = pair_in2[index] / denominator;
        loop_input[index] = pair_in0[index] * b1_coef[index] / denominator;
        input_gain[index] = closed_gain * (1.0 + dc_gain * feedback) / dc_gain;
        beta_of[index] = feedback;
        a3_of[index] = third;
    endtask

    task automatic setup;
        setup_loop(0, a0, p1_hz, pair_hz, pair_q, zero_hz, beta, gain, a3, noise_density);
        setup_loop(1, a0_g4, p1_g4_hz, pair_g4_hz, pair_q_g4, zero_g4_hz, beta_g4, gain_g4, a3_g4,
                   noise_density_g4);
    endtask

    // Load parameters and seed
    initial begin
        string path;
        cmp = 1'b0;
        vod = 0.0;
        if ($value$plusargs("ftr_params=%s", path)) read_parameters(path);
        if (!$value$plusargs("ftr_seed=%d", seed)) seed = 1;
        setup();
    end

    // Clamp at the output swing
    function real clamp(real value);
        if (value > swing_v) return swing_v;
        if (value < -swing_v) return -swing_v;
        return value;
    endfunction

    // Advance the loop by one step
    real correction = 0.0;
    logic [7:0] code_last = 8'bx;
    real input_v, error_v, stage1_next, stage2_next;
    int setting, last_setting = 0;
    always #(STEP_NS) begin
        if ({half, trim} !== code_last) begin
            correction = correction_v(trim, half);
            code_last = {half, trim};
        end

        // gain 4's loop only while run and g4 are high
        setting = (run === 1'b1 && g4 === 1'b1) ? 1 : 0;
        input_v = offset_v + correction;
        if (noise_on) input_v += noise_sigma[setting] * $dist_normal(seed, 0, 1000000) * 1e-6;

        if (orst) begin
            // short both stages
            stage1 = 0.0;
            stage1_last = 0.0;
            stage2 = 0.0;
            stage2_last = 0.0;
            error_last = run ? input_v + input_gain[setting] * vid : input_v;
        end else if (run) begin
            // the OTA's input last step, seen through this setting's network
            if (setting != last_setting)
                error_last = offset_v + correction + input_gain[setting] * vid - beta_of[setting] * stage2;

            // solve the closed loop for this step
            input_v += input_gain[setting] * vid;
            stage2_next = clamp(loop_stage2[setting] * stage2 + loop_stage2_last[setting] * stage2_last
                                + loop_stage1[setting] * stage1 + loop_stage1_last[setting] * stage1_last
                                + loop_input[setting] * (input_v + error_last));
            error_v = input_v - beta_of[setting] * stage2_next;
            stage1_next = clamp(a1_coef[setting] * stage1 + b1_coef[setting] * (error_v + error_last));
            error_last = error_v;
        end else begin
            // integrate open loop, inputs at common mode
            stage1_next = clamp(a1_coef[0] * stage1 + b1_coef[0] * (input_v + error_last));
            stage2_next = clamp(-pair_out1[0] * stage2 - pair_out2[0] * stage2_last + pair_in0[0] * stage1_next
                                + pair_in1[0] * stage1 + pair_in2[0] * stage1_last);
            error_last = input_v;
        end
        if (!orst) begin
            stage1_last = stage1;
            stage1 = stage1_next;
            stage2_last = stage2;
            stage2 = stage2_next;
        end
        last_setting = setting;
        vod = stage2 + a3_of[setting] * stage2 * stage2 * stage2;
    end

    // Latch decision on the strobe
    always @(posedge lclk) cmp <= (vod > latch_threshold_v);

endmodule
