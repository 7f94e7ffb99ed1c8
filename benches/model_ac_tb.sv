// freshtrim model frequency response and trim codes
`timescale 1ns / 1ps

module model_ac_tb;

    // Each tone is measured over a window of exactly WINDOW_NS, so a tone at
    // k / WINDOW_NS sits on a bin and needs no window function.
    localparam int WINDOW_NS = 4000;
    localparam int SETTLE_NS = 2000;
    localparam real AMPLITUDE = 0.01;
    localparam real PI = 3.14159265358979;

    real vid = 0.0;
    logic run = 1'b1, orst = 1'b0, lclk = 1'b0, half = 1'b0;
    logic g4 = 1'b0;
    logic [6:0] trim = 7'd0;
    real vod;
    logic cmp;

    ftr_model model (.*);

    int tones [$];
    int setting;
    real in_phase, quadrature, frequency, phase_step;
    int count;

    initial begin
        // gain 4 with +g4=1
        if (!$value$plusargs("g4=%d", setting)) setting = 0;
        g4 = setting != 0;
        $display("g4 %0d", g4);
        model.noise_on = 1'b0;
        model.offset_v = 0.0;
        #1;

        // Print the correction of every code from -63 to 63
        for (int code = -63; code <= 63; code++) begin
            logic [6:0] bits;
            bits = code < 0 ? {1'b1, 6'(-code)} : {1'b0, 6'(code)};
            $display("correction %0d %.9e", code, model.correction_v(bits, 1'b0));
        end

        // Pick tones of k / WINDOW_NS, about 40 a decade from 250 kHz to 100 MHz
        tones.push_back(1);
        for (int index = 0; index <= 80; index++) begin
            int k;
            k = $rtoi(4.0 * 10.0 ** (index / 40.0) + 0.5);
            if (k != tones[$]) tones.push_back(k);
        end

        // Settle on each tone, then correlate one window
        foreach (tones[index]) begin
            frequency = tones[index] * 1e9 / WINDOW_NS;
            phase_step = 2.0 * PI * frequency * 1e-9;
            in_phase = 0.0;
            quadrature = 0.0;
            count = 0;
            // vid changes half a step before the model reads it
            #0.5;
            for (int step = 0; step < SETTLE_NS + WINDOW_NS; step++) begin
                vid = AMPLITUDE * $sin(phase_step * step);
                #1;
                if (step >= SETTLE_NS) begin
                    in_phase += vod * $sin(phase_step * step);
                    quadrature += vod * $cos(phase_step * step);
                    count++;
                end
            end
            #0.5;
            $display("response %.6e %.9e", frequency,
                     2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / count / AMPLITUDE);
        end
        $display("done");
        $finish;
    end

endmodule
