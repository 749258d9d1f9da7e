// written for tests/test_charz_sequential.py: capture and clock-to-output delay of the Verilog model of case_dff
`timescale 1ns/1ps

module case_dff_tb;
  reg d = 1'b0;
  reg clk = 1'b0;
  wire q;
  integer failures = 0;
  realtime edge_time, rise_delay, fall_delay;

  case_dff register (.D(d), .CLK(clk), .Q(q));

  // Compare a net with its expected level
  task expect_level(input actual, input expected, input [8*48-1:0] what);
    if (actual !== expected) begin
      $display("FAIL %0s: %b, expected %b", what, actual, expected);
      failures = failures + 1;
    end else
      $display("ok %0s", what);
  endtask

  initial begin
    // Store 0 first
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    expect_level(q, 1'b0, "Q after a rising edge with D low");

    // Capture a 1 and time it
    d = 1'b1;
    #10 expect_level(q, 1'b0, "Q holds while D rises with CLK low");
    clk = 1'b1;
    edge_time = $realtime;
    @(q) rise_delay = $realtime - edge_time;
    #10 expect_level(q, 1'b1, "Q after a rising edge with D high");
    d = 1'b0;
    #10 expect_level(q, 1'b1, "Q holds while D falls with CLK high");
    clk = 1'b0;
    #10 expect_level(q, 1'b1, "Q holds over a falling edge");

    // Capture a 0 and time it
    clk = 1'b1;
    edge_time = $realtime;
    @(q) fall_delay = $realtime - edge_time;
    #10 expect_level(q, 1'b0, "Q after a rising edge with D low again");
    $display("clock to output rise %0.3f fall %0.3f", rise_delay, fall_delay);

    if (failures == 0)
      $display("PASS");
    $finish;
  end
endmodule
