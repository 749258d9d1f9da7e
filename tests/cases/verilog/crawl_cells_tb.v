// Testbench of the generated Verilog view: inverter logic and delays, tie levels, flip-flop capture
`timescale 1ns/1ps

module crawl_cells_tb;
  reg a = 1'b1;
  reg d = 1'b0;
  reg clk = 1'b0;
  wire y, q, hi, lo;
  integer failures = 0;
  realtime edge_time, rise_delay, fall_delay;

  crawl_inv_1 inverter (.A(a), .Y(y));
  crawl_dff_1 register (.D(d), .CLK(clk), .Q(q));
  crawl_tie_1 tie (.HI(hi), .LO(lo));
  crawl_tap_1 tap ();
  crawl_fill_1 fill ();

  // Compare a net with its expected level
  task expect_level(input actual, input expected, input [8*40-1:0] what);
    if (actual !== expected) begin
      $display("FAIL %0s: %b, expected %b", what, actual, expected);
      failures = failures + 1;
    end else
      $display("ok %0s", what);
  endtask

  initial begin
    // Inverter logic and delays
    #10 expect_level(y, 1'b0, "inverter Y with A high");
    a = 1'b0;
    edge_time = $realtime;
    @(y) rise_delay = $realtime - edge_time;
    #10 expect_level(y, 1'b1, "inverter Y with A low");
    a = 1'b1;
    edge_time = $realtime;
    @(y) fall_delay = $realtime - edge_time;
    #10 expect_level(y, 1'b0, "inverter Y with A high again");
    $display("inverter delays rise %0.3f fall %0.3f", rise_delay, fall_delay);

    // Tie levels
    expect_level(hi, 1'b1, "tie HI");
    expect_level(lo, 1'b0, "tie LO");

    // Flip-flop capture on the rising edge only
    d = 1'b1;
    #10 clk = 1'b1;
    #10 expect_level(q, 1'b1, "Q after a rising edge with D high");
    d = 1'b0;
    #10 expect_level(q, 1'b1, "Q holds while CLK stays high");
    clk = 1'b0;
    #10 expect_level(q, 1'b1, "Q holds over a falling edge");
    clk = 1'b1;
    #10 expect_level(q, 1'b0, "Q after a rising edge with D low");

    if (failures == 0)
      $display("PASS");
    $finish;
  end
endmodule
