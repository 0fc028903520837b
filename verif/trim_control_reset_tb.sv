`timescale 1ns / 1ps

module trim_control_reset_tb;

  logic        clk = 1'bx, rst_n = 1'bx, load = 1'bx, sweep = 1'bx, valid = 1'bx;
  logic [4:0]  code_in = 'x, ilo_in = 'x, iup_in = 'x, qlo_in = 'x, qup_in = 'x;
  logic [4:0]  code, ilo, iup, qlo, qup;
  logic [15:0] reading = 'x;
  logic [1:0]  measure;
  logic        busy, request;

  // clock starts with the reset
  initial begin
    wait (rst_n === 1'b0);
    clk = 0;
    forever #10 clk = ~clk;
  end

  trim_control dut (.*);

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [28:0] outputs;
    outputs = {busy, request, measure, code, ilo, iup, qlo, qup};
    foreach (outputs[index])
      if ($isunknown(outputs[index])) unknown_outputs++;
    $display("%s: busy %b, request %b, measure %b, code %b, knobs %b %b %b %b", when, busy, request, measure,
             code, ilo, iup, qlo, qup);
  endtask

  initial begin
    #35 rst_n = 0;
    #1 count_unknown("in reset");

    // idle inputs, then a release on a clock edge
    load = 0;
    sweep = 0;
    valid = 0;
    code_in = 0;
    {ilo_in, iup_in, qlo_in, qup_in} = 0;
    reading = 0;
    repeat (2) @(posedge clk);
    count_unknown("before release");
    rst_n <= 1;
    repeat (3) @(posedge clk);
    count_unknown("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
