// freshtrim real-number model
`timescale 1ns / 1ps

module ftr_model (
    input  real        vid,    // vip - vin at the pins, V
    input  logic       run, orst, lclk, half,
    input  logic [6:0] trim,
    output real        vod,    // vop - von, V
    output logic       cmp
);

    // Fixed step of the discrete-time loop, in ns
    localparam real STEP_NS = 1.0;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real PI = 3.14159265358979;

    // Typical defaults, typed from the model bench at tt (signoff sim of the
    // model bench, ftr_amp extracted). A parameter file replaces them.
    real a0 = 17872.0;             // OTA differential DC gain, V/V
    // The two poles match the loop gain at 1.6 times its crossover, so the
    // open-loop gain-bandwidth reads about 20% above the loop's crossover.
    real p1_hz = 2842.2;           // dominant pole of the OTA
    real p2_hz = 24.080e6;         // second pole of the OTA
    real beta = 0.33334;           // feedback factor Rin / (Rin + Rf)
    real gain = 1.99957;           // closed-loop DC gain at the pins
    real a3 = -1.0456e-4;          // third-order coefficient, 1/V^2
    real noise_density = 15.737e-9; // input-referred white noise at the OTA input, V/rtHz
    real swing_v = 1.6964;         // clamp of the differential output
    real latch_threshold_v = 0.0;  // decision threshold of the latch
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
    real a1_coef, b1_coef, a2_coef, b2_coef, noise_sigma;
    real loop_state2, loop_state1, loop_input, input_gain;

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
    task automatic setup;
        real omega1, omega2, twice_rate;
        twice_rate = 2.0 / STEP_S;
        omega1 = 2.0 * PI * p1_hz;
        omega2 = 2.0 * PI * p2_hz;
        a1_coef = (twice_rate - omega1) / (twice_rate + omega1);
        b1_coef = a0 * omega1 / (twice_rate + omega1);
        a2_coef = (twice_rate - omega2) / (twice_rate + omega2);
        b2_coef = omega2 / (twice_rate + omega2);
        // spread the white density over 0 to 1/(2 STEP_S)
        noise_sigma = noise_density * $sqrt(1.0 / (2.0 * STEP_S));

        // close the loop around both poles
        loop_state2 = a2_coef / (1.0 + b2_coef * b1_coef * beta);
        loop_state1 = b2_coef * (1.0 + a1_coef) / (1.0 + b2_coef * b1_coef * beta);
        loop_input = b2_coef * b1_coef / (1.0 + b2_coef * b1_coef * beta);
        input_gain = gain * (1.0 + a0 * beta) / a0;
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
    always #(STEP_NS) begin
        if ({half, trim} !== code_last) begin
            correction = correction_v(trim, half);
            code_last = {half, trim};
        end
        input_v = offset_v + correction;
        if (noise_on) input_v += noise_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;

        if (orst) begin
            // short both stages
            stage1 = 0.0;
            stage2 = 0.0;
            error_last = run ? input_v + input_gain * vid : input_v;
        end else if (run) begin
            // solve the closed loop for this step
            input_v += input_gain * vid;
            stage2 = loop_state2 * stage2 + loop_state1 * stage1 + loop_input * (input_v + error_last);
            if (stage2 > swing_v) stage2 = swing_v;
            else if (stage2 < -swing_v) stage2 = -swing_v;
            error_v = input_v - beta * stage2;
            stage1 = a1_coef * stage1 + b1_coef * (error_v + error_last);
            if (stage1 > swing_v) stage1 = swing_v;
            else if (stage1 < -swing_v) stage1 = -swing_v;
            error_last = error_v;
        end else begin
            // integrate open loop, inputs at common mode
            stage1_next = a1_coef * stage1 + b1_coef * (input_v + error_last);
            if (stage1_next > swing_v) stage1_next = swing_v;
            else if (stage1_next < -swing_v) stage1_next = -swing_v;
            stage2 = a2_coef * stage2 + b2_coef * (stage1_next + stage1);
            if (stage2 > swing_v) stage2 = swing_v;
            else if (stage2 < -swing_v) stage2 = -swing_v;
            stage1 = stage1_next;
            error_last = input_v;
        end
        vod = stage2 + a3 * stage2 * stage2 * stage2;
    end

    // Latch decision on the strobe
    always @(posedge lclk) cmp <= (vod > latch_threshold_v);

endmodule
