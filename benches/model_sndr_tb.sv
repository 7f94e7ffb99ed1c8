// freshtrim model long record
`timescale 1ns / 1ps

module model_sndr_tb;

    // A coherent tone of CYCLES periods in SAMPLES samples at the 10 MHz
    // conversion rate of the column ADC
    localparam int SAMPLES = 16384;
    localparam int CYCLES = 331;
    localparam int SAMPLE_NS = 100;
    localparam int SETTLE_NS = 20000;
    localparam real FULL_SCALE = 0.8;
    localparam real PI = 3.14159265358979;

    real vid = 0.0;
    logic run = 1'b1, orst = 1'b0, lclk = 1'b0, half = 1'b0;
    logic g4 = 1'b0;
    logic [6:0] trim = 7'd0;
    real vod;
    logic cmp;

    ftr_model model (.*);

    string path;
    int handle;
    real amplitude, phase_step;
    longint step;
    int setting;

    // Drive the input half a step before the model reads it
    initial begin
        #0.5;
        forever begin
            vid = amplitude * $sin(phase_step * step);
            step++;
            #1;
        end
    end

    initial begin
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "model_sndr_tb: no +samples=FILE");
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "model_sndr_tb: cannot write %s", path);
        // gain 4 with +g4=1
        if (!$value$plusargs("g4=%d", setting)) setting = 0;
        g4 = setting != 0;
        $display("g4 %0d", g4);
        model.noise_on = 1'b1;
        model.offset_v = 0.0;
        step = 0;
        phase_step = 2.0 * PI * CYCLES / (SAMPLES * SAMPLE_NS);
        amplitude = 0.0;
        #0.25;

        // Full scale at the output, from the model's own gain
        amplitude = FULL_SCALE / (g4 ? model.gain_g4 : model.gain);
        $display("tone %.6e Hz, input %.6f V peak", 1e9 * CYCLES / (SAMPLES * SAMPLE_NS), amplitude);

        // Sample between the model's steps
        #(SETTLE_NS);
        for (int index = 0; index < SAMPLES; index++) begin
            $fdisplay(handle, "%.9e", vod);
            #(SAMPLE_NS);
        end
        $fclose(handle);
        $display("samples %0d", SAMPLES);
        $finish;
    end

endmodule
