// Result lines for the logic bench script's tests
`timescale 1ns / 1ps

module logic_result_tb;

  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) mode = "complete";

    // Print what the chosen mode keeps
    if (mode != "no_failures") $display("failures = 2");
    if (mode != "no_cases") $display("cases = 5");
    if (mode == "twice") $display("failures = 0");
    if (mode == "no_case_ran") $display("cases = 0");
    if (mode == "truncated") $stop;
    if (mode == "fatal") $fatal(1, "stopped");
    $finish;
  end

endmodule
