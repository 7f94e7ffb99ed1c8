// ftr_sar reset and search testbench
`timescale 1ns / 1ps

module ftr_sar_reset_tb;

  localparam real PERIOD = 100.0;
  localparam real DECIDE = 10.0;
  localparam int  SYNC_CYCLES = 2;
  localparam int  CAL_CYCLES = SYNC_CYCLES + 65;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       run, orst, lclk, half, done;
  logic [6:0] trim;

  int unsigned unknown_outputs = 0;
  int unsigned failures = 0;

  // Offset of the behavioural comparator, in trim steps
  real offset_steps = 0.0;
  bit  model_on = 1'b0;

  ftr_sar dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .run  (run),
      .orst (orst),
      .lclk (lclk),
      .half (half),
      .trim (trim),
      .done (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Signed correction that the code applies, in steps
  function automatic real correction(logic [6:0] code, logic half_on);
    real magnitude;
    magnitude = real'(code[5:0]) - (half_on ? 0.5 : 0.0);
    return code[6] ? -magnitude : magnitude;
  endfunction

  function automatic int unsigned count_unknown();
    logic [11:0] outputs;
    int unsigned n = 0;
    outputs = {done, trim, half, lclk, orst, run};
    foreach (outputs[i]) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // Behavioural comparator: decides on the strobe and holds
  always @(posedge lclk) begin
    if (model_on) begin
      logic [6:0] code_at_strobe;
      logic       half_at_strobe;
      code_at_strobe = trim;
      half_at_strobe = half;
      #(DECIDE);
      cmp = (offset_steps + correction(code_at_strobe, half_at_strobe)) > 0.0;
    end
  end

  // Expected control outputs in the cycle after clock_edge number clock_edge
  // from the release, the first SYNC_CYCLES of them still in reset
  task automatic expect_controls(int clock_edge, string tag);
    logic want_orst, want_lclk, want_half, want_run;
    int count, slot, phase;
    want_orst = 1'b0;
    want_lclk = 1'b0;
    want_half = 1'b0;
    want_run  = 1'b0;
    count = clock_edge - SYNC_CYCLES;
    if (count < 8) begin
      want_orst = 1'b1;
    end else if (count < 64) begin
      slot  = (count - 8) / 8;
      phase = (count - 8) % 8;
      want_orst = phase < 2;
      want_lclk = phase == 7;
      want_half = slot >= 1;
    end else if (count >= 65) begin
      want_run = 1'b1;
    end
    if ({orst, lclk, half, run, done} !== {want_orst, want_lclk, want_half, want_run, want_run})
      fail($sformatf("%s clock_edge %0d: orst lclk half run done = %b%b%b%b%b, expected %b%b%b%b%b",
                     tag, clock_edge, orst, lclk, half, run, done,
                     want_orst, want_lclk, want_half, want_run, want_run));
  endtask

  // Reset, release mid-cycle, check every cycle until the code is held
  task automatic calibrate(real offset, string tag, output logic [6:0] code);
    logic [6:0] slot_code;
    model_on = 1'b1;
    offset_steps = offset;
    rst_n = 1'b0;
    cmp = 1'bx;
    repeat (3) @(negedge clk);
    if (done !== 1'b0) fail({tag, ": done not low in reset"});
    rst_n = 1'b1;
    cmp = 1'b0;
    slot_code = trim;
    for (int clock_edge = 1; clock_edge <= CAL_CYCLES + 10; clock_edge++) begin
      @(posedge clk);
      #1;
      expect_controls(clock_edge, tag);

      // Code may change only at the first reset cycle of a slot
      if (clock_edge >= SYNC_CYCLES + 8 && clock_edge <= SYNC_CYCLES + 64
          && (clock_edge - SYNC_CYCLES - 8) % 8 == 0)
        slot_code = trim;
      else if (trim !== slot_code)
        fail($sformatf("%s clock_edge %0d: code moved to %b inside a slot", tag, clock_edge, trim));
    end
    code = trim;
    model_on = 1'b0;
  endtask

  task automatic check_search(real offset);
    logic [6:0] code;
    real residual, expected_magnitude;
    string tag;
    tag = $sformatf("offset %+.2f", offset);
    calibrate(offset, tag, code);
    residual = offset + correction(code, 1'b0);
    expected_magnitude = (offset < 0.0) ? -offset : offset;
    if (expected_magnitude > 63.0) begin
      if (code[5:0] != 6'd63 || code[6] != (offset > 0.0))
        fail($sformatf("%s: code %b, expected full scale", tag, code));
    end else if (residual > 0.5 || residual < -0.5) begin
      fail($sformatf("%s: code %b leaves %+.2f steps", tag, code, residual));
    end
  endtask

  // Count unknown outputs in reset and through one run
  task automatic reset_test();
    rst_n = 1'b0;
    #1;
    unknown_outputs += count_unknown();
    repeat (4) begin
      @(negedge clk);
      unknown_outputs += count_unknown();
      cmp = $urandom_range(1, 0);
      @(posedge clk);
      #1;
      unknown_outputs += count_unknown();
      cmp = 1'bx;
    end
    rst_n = 1'b1;
    cmp = 1'b0;
    model_on = 1'b1;
    offset_steps = 2.2;
    repeat (CAL_CYCLES + 10) begin
      @(negedge clk);
      unknown_outputs += count_unknown();
      @(posedge clk);
      #1;
      unknown_outputs += count_unknown();
    end
    model_on = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    real offset;
    int unsigned runs;

    $display("reset test with cmp unknown");
    reset_test();

    $display("search with a behavioural comparator");
    check_search(3.3);
    check_search(-5.6);
    check_search(0.9);
    runs = 3;

    // Sweep the offset past both ends, away from half-step ties
    for (int i = 0; i <= 340; i++) begin
      offset = -68.0 + 0.4 * i + 0.13;
      if ((offset - $floor(offset) - 0.5) ** 2 < 0.0004) continue;
      check_search(offset);
      runs++;
    end
    $display("searches run = %0d", runs);
    $display("failures = %0d", failures);

    $finish;
  end

endmodule
