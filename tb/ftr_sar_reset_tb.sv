// ftr_sar reset and search testbench
`timescale 1ns / 1ps

module ftr_sar_reset_tb;

  parameter int COLUMNS = 1;

  localparam real PERIOD = 100.0;
  localparam real DECIDE = 10.0;
  localparam int  SYNC_CYCLES = 2;
  localparam int  CAL_CYCLES = SYNC_CYCLES + 65;
  localparam int  PD_CAL_CYCLES = CAL_CYCLES + 16;
  localparam int  CODE_BITS = 7 * COLUMNS;
  localparam int  WIDTH = CODE_BITS + 5;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'bx;
  logic                 pd = 1'b0;
  logic [COLUMNS-1:0]   cmp = 'x;
  logic                 run, orst, lclk, half, done;
  logic [CODE_BITS-1:0] trim;

  int unsigned unknown_outputs = 0;
  int unsigned failures = 0;

  // Offset of each column's behavioural comparator, in trim steps
  real offset_steps [COLUMNS];
  bit  model_on = 1'b0;

  if (COLUMNS == 1) begin : single
    ftr_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .pd   (pd),
        .cmp  (cmp),
        .run  (run),
        .orst (orst),
        .lclk (lclk),
        .half (half),
        .trim (trim),
        .done (done)
    );
  end else if (COLUMNS == 4) begin : bank
    ftr_bank_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .pd   (pd),
        .cmp  (cmp),
        .run  (run),
        .orst (orst),
        .lclk (lclk),
        .half (half),
        .trim (trim),
        .done (done)
    );
  end else begin : unsupported
    initial $fatal(1, "ftr_sar_reset_tb: no logic of %0d columns", COLUMNS);
  end

  always #(PERIOD / 2) clk = ~clk;

  // Signed correction that the code applies, in steps
  function automatic real correction(logic [6:0] code, logic half_on);
    real magnitude;
    magnitude = real'(code[5:0]) - (half_on ? 0.5 : 0.0);
    return code[6] ? -magnitude : magnitude;
  endfunction

  function automatic int unsigned count_unknown();
    logic [WIDTH-1:0] outputs;
    int unsigned n = 0;
    outputs = {done, trim, half, lclk, orst, run};
    foreach (outputs[i]) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // Behavioural comparators: decide on the strobe and hold
  always @(posedge lclk) begin
    if (model_on) begin
      logic [CODE_BITS-1:0] code_at_strobe;
      logic                 half_at_strobe;
      code_at_strobe = trim;
      half_at_strobe = half;
      #(DECIDE);
      for (int column = 0; column < COLUMNS; column++)
        cmp[column] = (offset_steps[column] + correction(code_at_strobe[7*column+:7], half_at_strobe)) > 0.0;
    end
  end

  // Column 0 takes the offset, the others its mirror and shifts of whole
  // steps, which keep it as far from a half-step tie
  task automatic set_offsets(real offset);
    for (int column = 0; column < COLUMNS; column++)
      offset_steps[column] = (column % 2 ? -1.0 : 1.0) * (offset + 9.0 * (column / 2));
  endtask

  // Expected control outputs in the cycle after clock_edge number clock_edge
  // from the release, the first SYNC_CYCLES of them still in reset, after a
  // wait longer by extra cycles
  task automatic expect_controls(int clock_edge, int extra, string tag);
    logic want_orst, want_lclk, want_half, want_run;
    int count, slot, phase;
    want_orst = 1'b0;
    want_lclk = 1'b0;
    want_half = 1'b0;
    want_run  = 1'b0;
    count = clock_edge - SYNC_CYCLES - extra;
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

  // Reset, release mid-cycle, check every cycle until the code is held. With
  // by_pd, pd is high in reset and falls two cycles after rst_n rises.
  task automatic calibrate(real offset, bit by_pd, string tag, output logic [CODE_BITS-1:0] code);
    logic [CODE_BITS-1:0] slot_code;
    int extra;
    model_on = 1'b1;
    set_offsets(offset);
    extra = by_pd ? 16 : 0;
    rst_n = 1'b0;
    pd = by_pd;
    cmp = 'x;
    repeat (3) @(negedge clk);
    if (done !== 1'b0) fail({tag, ": done not low in reset"});
    rst_n = 1'b1;
    if (by_pd) begin
      repeat (2) @(negedge clk);
      if ({orst, lclk, half, run, done} !== 5'b10000) fail({tag, ": sequencer not held by pd"});
      pd = 1'b0;
    end
    cmp = '0;
    slot_code = trim;
    for (int clock_edge = 1; clock_edge <= CAL_CYCLES + extra + 10; clock_edge++) begin
      @(posedge clk);
      #1;
      expect_controls(clock_edge, extra, tag);

      // Code may change only at the first reset cycle of a slot
      if (clock_edge >= SYNC_CYCLES + extra + 8 && clock_edge <= SYNC_CYCLES + extra + 64
          && (clock_edge - SYNC_CYCLES - extra - 8) % 8 == 0)
        slot_code = trim;
      else if (trim !== slot_code)
        fail($sformatf("%s clock_edge %0d: code moved to %b inside a slot", tag, clock_edge, trim));
    end
    code = trim;
    model_on = 1'b0;
  endtask

  task automatic check_search(real offset, bit by_pd);
    logic [CODE_BITS-1:0] codes;
    logic [6:0] code;
    real residual, expected_magnitude, column_offset;
    string tag;
    tag = $sformatf("offset %+.2f%s", offset, by_pd ? " after pd" : "");
    calibrate(offset, by_pd, tag, codes);
    for (int column = 0; column < COLUMNS; column++) begin
      code = codes[7*column+:7];
      column_offset = offset_steps[column];
      residual = column_offset + correction(code, 1'b0);
      expected_magnitude = (column_offset < 0.0) ? -column_offset : column_offset;
      if (expected_magnitude > 63.0) begin
        if (code[5:0] != 6'd63 || code[6] != (column_offset > 0.0))
          fail($sformatf("%s, column %0d: code %b, expected full scale", tag, column, code));
      end else if (residual > 0.5 || residual < -0.5) begin
        fail($sformatf("%s, column %0d: code %b leaves %+.2f steps", tag, column, code, residual));
      end
    end
  endtask

  // Count unknown outputs over both edges of cycles clock cycles, with cmp
  // unknown unless the comparators run
  task automatic count_cycles(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      unknown_outputs += count_unknown();
      if (!model_on) cmp = COLUMNS'($urandom);
      @(posedge clk);
      #1;
      unknown_outputs += count_unknown();
      if (!model_on) cmp = 'x;
    end
  endtask

  // Count unknown outputs in reset, through one run, under pd during and
  // after a search, and with pd and rst_n together
  task automatic reset_test();
    rst_n = 1'b0;
    #1;
    unknown_outputs += count_unknown();
    count_cycles(4);
    rst_n = 1'b1;
    cmp = '0;
    model_on = 1'b1;
    set_offsets(2.2);
    count_cycles(CAL_CYCLES + 10);

    // pd after done, cmp unknown
    model_on = 1'b0;
    pd = 1'b1;
    #1;
    unknown_outputs += count_unknown();
    count_cycles(4);
    pd = 1'b0;
    count_cycles(4);

    // pd in the search, cmp unknown while it is high
    rst_n = 1'b0;
    count_cycles(2);
    rst_n = 1'b1;
    cmp = '0;
    model_on = 1'b1;
    set_offsets(-7.7);
    count_cycles(SYNC_CYCLES + 30);
    model_on = 1'b0;
    pd = 1'b1;
    #1;
    unknown_outputs += count_unknown();
    count_cycles(4);
    pd = 1'b0;
    cmp = '0;
    model_on = 1'b1;
    count_cycles(PD_CAL_CYCLES + 10);

    // pd and rst_n together, cmp unknown
    model_on = 1'b0;
    rst_n = 1'b0;
    pd = 1'b1;
    #1;
    unknown_outputs += count_unknown();
    count_cycles(4);
    rst_n = 1'b1;
    pd = 1'b0;
    cmp = '0;
    model_on = 1'b1;
    count_cycles(CAL_CYCLES + 10);
    model_on = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    real offset;
    int unsigned runs;

    $display("reset test with cmp unknown, COLUMNS = %0d", COLUMNS);
    reset_test();

    $display("search with behavioural comparators");
    check_search(3.3, 1'b0);
    check_search(-5.6, 1'b0);
    check_search(0.9, 1'b0);
    check_search(-12.2, 1'b1);
    runs = 4;

    // Sweep the offset past both ends, away from half-step ties, every
    // fourth search after pd
    for (int i = 0; i <= 340; i++) begin
      offset = -68.0 + 0.4 * i + 0.13;
      if ((offset - $floor(offset) - 0.5) ** 2 < 0.0004) continue;
      check_search(offset, i % 4 == 3);
      runs++;
    end
    $display("searches run = %0d", runs);
    $display("failures = %0d", failures);

    $finish;
  end

endmodule
