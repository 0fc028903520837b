`timescale 1ns / 1ps

module trim_control_reset_tb;

  logic        clk = 1'bx, rst_n = 1'bx, load = 1'bx, sweep = 1'bx, valid = 1'bx;
  logic [4:0]  code_in = 'x, code;
  logic [15:0] reading = 'x;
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
    logic [6:0] outputs;
    outputs = {busy, request, code};
    foreach (outputs[index])
      if ($isunknown(outputs[index])) unknown_outputs++;
    $display("%s: busy %b, request %b, code %b", when, busy, request, code);
  endtask

  initial begin
    #35 rst_n = 0;
    #1 count_unknown("in reset");

    // idle inputs, then a release on a clock edge
    load = 0;
    sweep = 0;
    valid = 0;
    code_in = 0;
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
