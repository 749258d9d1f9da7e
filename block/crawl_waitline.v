// Wake-up timer block crawl_waitline

// The counter's toggle inverters ripple the clock in a chain until the
// flip-flops that they will feed are built. The wake driver is a buffer until
// the bootstrapped inverter takes its place.
module crawl_waitline (
  input  clk,
  output wake,
  output alive,
  output alive_n
);

  wire clock;
  wire toggle0, toggle1, toggle2, toggle3, toggle4, toggle5, toggle6, toggle7;
  wire pulse;

  // Buffer the reference clock
  crawl_buf_1 clock_buffer (.A(clk), .X(clock));

  // Ripple through the counter stages
  crawl_inv_1 stage0 (.A(clock),   .Y(toggle0));
  crawl_inv_1 stage1 (.A(toggle0), .Y(toggle1));
  crawl_inv_1 stage2 (.A(toggle1), .Y(toggle2));
  crawl_inv_1 stage3 (.A(toggle2), .Y(toggle3));
  crawl_inv_1 stage4 (.A(toggle3), .Y(toggle4));
  crawl_inv_1 stage5 (.A(toggle4), .Y(toggle5));
  crawl_inv_1 stage6 (.A(toggle5), .Y(toggle6));
  crawl_inv_1 stage7 (.A(toggle6), .Y(toggle7));

  // Delay the wake pulse
  crawl_dly4_1 pulse_delay (.A(toggle7), .X(pulse));

  // Drive the wake output
  crawl_buf_1 wake_driver (.A(pulse), .X(wake));

  // Tell the switched domain that this one is powered
  crawl_tie_1 alive_tie (.HI(alive), .LO(alive_n));

endmodule
