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

    // Typical defaults, typed from the model bench at tt (signoff sim of the
    // model bench with --schematic). A parameter file replaces them.
    real a0 = 17838.1;             // OTA differential DC gain, V/V
    // The two poles are the least-squares fit of the closed loop, so the
    // open-loop gain-bandwidth reads about 15% above the loop's crossover.
    real p1_hz = 2759.9;           // dominant pole of the OTA
    real p2_hz = 27.842e6;         // second pole of the OTA
    real beta = 0.33334;           // feedback factor Rin / (Rin + Rf)
    real gain = 1.99957;           // closed-loop DC gain at the pins
    real a3 = -1.0065e-4;          // third-order coefficient, 1/V^2
    real noise_density = 15.734e-9; // input-referred white noise at the OTA input, V/rtHz
    real swing_v = 1.6962;         // clamp of the differential output
    real latch_threshold_v = 0.0;  // decision threshold of the latch

    // Gain 4 has the removable Miller part out and Sg closed, so its loop
    // has poles, beta, distortion and noise of its own. Calibration keeps
    // gain 2's loop.
    real a0_g4 = 16271.6;
    real p1_g4_hz = 3971.5;
    real p2_g4_hz = 33.706e6;
    real beta_g4 = 0.20001;
    real gain_g4 = 3.99855;
    real a3_g4 = -1.4768e-4;
    real noise_density_g4 = 13.348e-9;

    real weight_pos [0:5] = '{0.22451e-3, 0.45982e-3, 0.91962e-3, 1.83924e-3, 3.67903e-3, 7.36453e-3};
    real weight_neg [0:5] = '{0.22450e-3, 0.45981e-3, 0.91961e-3, 1.83924e-3, 3.67903e-3, 7.36453e-3};
    real half_pos = 0.11086e-3;    // half-step cell, sign bit low
    real half_neg = 0.11087e-3;    // half-step cell, sign bit high

    // Set by a testbench before reset release
    real offset_v = 0.0;
    bit  noise_on = 1'b1;

    integer seed = 1;

    // Loop state: first pole, second pole (the output), OTA input
    real stage1 = 0.0;
    real stage2 = 0.0;
    real error_last = 0.0;
    // Coefficients of each setting, gain 2 at index 0 and gain 4 at index 1
    real a1_coef [0:1], b1_coef [0:1], a2_coef [0:1], b2_coef [0:1], noise_sigma [0:1];
    real loop_state2 [0:1], loop_state1 [0:1], loop_input [0:1], input_gain [0:1];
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
        else if (name == "p2_hz") p2_hz = value;
        else if (name == "beta") beta = value;
        else if (name == "gain") gain = value;
        else if (name == "a3") a3 = value;
        else if (name == "noise_density") noise_density = value;
        else if (name == "a0_g4") a0_g4 = value;
        else if (name == "p1_g4_hz") p1_g4_hz = value;
        else if (name == "p2_g4_hz") p2_g4_hz = value;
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

    // Bilinear coefficients of one pole p (rad/s) with DC gain k:
    // y[n] = a y[n-1] + b (x[n] + x[n-1])
    task automatic setup_loop(int index, real dc_gain, real pole1_hz, real pole2_hz, real feedback,
                              real closed_gain, real third, real density);
        real omega1, omega2, twice_rate, denominator;
        twice_rate = 2.0 / STEP_S;
        omega1 = 2.0 * PI * pole1_hz;
        omega2 = 2.0 * PI * pole2_hz;
        a1_coef[index] = (twice_rate - omega1) / (twice_rate + omega1);
        b1_coef[index] = dc_gain * omega1 / (twice_rate + omega1);
        a2_coef[index] = (twice_rate - omega2) / (twice_rate + omega2);
        b2_coef[index] = omega2 / (twice_rate + omega2);
        // spread the white density over 0 to 1/(2 STEP_S)
        noise_sigma[index] = density * $sqrt(1.0 / (2.0 * STEP_S));

        // close the loop around both poles
        denominator = 1.0 + b2_coef[index] * b1_coef[index] * feedback;
        loop_state2[index] = a2_coef[index] / denominator;
        loop_state1[index] = b2_coef[index] * (1.0 + a1_coef[index]) / denominator;
        loop_input[index] = b2_coef[index] * b1_coef[index] / denominator;
        input_gain[index] = closed_gain * (1.0 + dc_gain * feedback) / dc_gain;
        beta_of[index] = feedback;
        a3_of[index] = third;
    endtask

    task automatic setup;
        setup_loop(0, a0, p1_hz, p2_hz, beta, gain, a3, noise_density);
        setup_loop(1, a0_g4, p1_g4_hz, p2_g4_hz, beta_g4, gain_g4, a3_g4, noise_density_g4);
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

    // Advance the loop by one step
    real correction = 0.0;
    logic [7:0] code_last = 8'bx;
    real input_v, error_v, stage1_next;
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
            stage2 = 0.0;
            error_last = run ? input_v + input_gain[setting] * vid : input_v;
        end else if (run) begin
            // the OTA's input last step, seen through this setting's network
            if (setting != last_setting)
                error_last = offset_v + correction + input_gain[setting] * vid - beta_of[setting] * stage2;

            // solve the closed loop for this step
            input_v += input_gain[setting] * vid;
            stage2 = loop_state2[setting] * stage2 + loop_state1[setting] * stage1
                     + loop_input[setting] * (input_v + error_last);
            if (stage2 > swing_v) stage2 = swing_v;
            else if (stage2 < -swing_v) stage2 = -swing_v;
            error_v = input_v - beta_of[setting] * stage2;
            stage1 = a1_coef[setting] * stage1 + b1_coef[setting] * (error_v + error_last);
            if (stage1 > swing_v) stage1 = swing_v;
            else if (stage1 < -swing_v) stage1 = -swing_v;
            error_last = error_v;
        end else begin
            // integrate open loop, inputs at common mode
            stage1_next = a1_coef[0] * stage1 + b1_coef[0] * (input_v + error_last);
            if (stage1_next > swing_v) stage1_next = swing_v;
            else if (stage1_next < -swing_v) stage1_next = -swing_v;
            stage2 = a2_coef[0] * stage2 + b2_coef[0] * (stage1_next + stage1);
            if (stage2 > swing_v) stage2 = swing_v;
            else if (stage2 < -swing_v) stage2 = -swing_v;
            stage1 = stage1_next;
            error_last = input_v;
        end
        last_setting = setting;
        vod = stage2 + a3_of[setting] * stage2 * stage2 * stage2;
    end

    // Latch decision on the strobe
    always @(posedge lclk) cmp <= (vod > latch_threshold_v);

endmodule
