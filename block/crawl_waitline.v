// Wake-up timer block crawl_waitline

// An 8-bit ripple counter of flip-flops counts the reference clock. Each
// stage toggles through its inverter, whose output also clocks the next
// stage, so the count rises. The wake driver is a buffer until the
// bootstrapped inverter takes its place.
module crawl_waitline (
  input  clk,
  output wake,
  output alive,
  output alive_n
);

  wire clock;
  wire [7:0] count, count_n;
  wire pulse;

  // Buffer the reference clock
  crawl_buf_1 clock_buffer (.A(clk), .X(clock));

  // Count in a ripple chain
  crawl_dff_1 bit0 (.CLK(clock),      .D(count_n[0]), .Q(count[0]));
  crawl_inv_1 toggle0 (.A(count[0]), .Y(count_n[0]));
  crawl_dff_1 bit1 (.CLK(count_n[0]), .D(count_n[1]), .Q(count[1]));
  crawl_inv_1 toggle1 (.A(count[1]), .Y(count_n[1]));
  crawl_dff_1 bit2 (.CLK(count_n[1]), .D(count_n[2]), .Q(count[2]));
  crawl_inv_1 toggle2 (.A(count[2]), .Y(count_n[2]));
  crawl_dff_1 bit3 (.CLK(count_n[2]), .D(count_n[3]), .Q(count[3]));
  crawl_inv_1 toggle3 (.A(count[3]), .Y(count_n[3]));
  crawl_dff_1 bit4 (.CLK(count_n[3]), .D(count_n[4]), .Q(count[4]));
  crawl_inv_1 toggle4 (.A(count[4]), .Y(count_n[4]));
  crawl_dff_1 bit5 (.CLK(count_n[4]), .D(count_n[5]), .Q(count[5]));
  crawl_inv_1 toggle5 (.A(count[5]), .Y(count_n[5]));
  crawl_dff_1 bit6 (.CLK(count_n[5]), .D(count_n[6]), .Q(count[6]));
  crawl_inv_1 toggle6 (.A(count[6]), .Y(count_n[6]));
  crawl_dff_1 bit7 (.CLK(count_n[6]), .D(count_n[7]), .Q(count[7]));
  crawl_inv_1 toggle7 (.A(count[7]), .Y(count_n[7]));

  // Delay the wake pulse
  crawl_dly4_1 pulse_delay (.A(count[7]), .X(pulse));

  // Drive the wake output
  crawl_buf_1 wake_driver (.A(pulse), .X(wake));

  // Tell the switched domain that this one is powered
  crawl_tie_1 alive_tie (.HI(alive), .LO(alive_n));

endmodule
