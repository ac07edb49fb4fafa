`timescale 1ns/1ps

module sar_control_reset_tb;

  localparam real PERIOD = 27.778;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b1;
  logic [2:0]  trim = 3'd4;
  logic        test_en = 1'b0;
  logic [3:0]  test_code = 4'd6;
  logic        cmp_main;
  logic        cmp_coarse;

  logic        trk, tsh, ref_on, ceval, meval, dvalid;
  logic [2:0]  cup, cdn;
  logic [14:0] up, dn;
  logic [5:0]  fup, fdn;
  logic [8:0]  aux;
  logic [5:0]  rst;
  logic [9:0]  dout;

  sar_control dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // comparator outputs are unknown outside their windows, so that a capture
  // at the wrong edge shows up as an unknown output
  always @(negedge clk) begin
    #3;
    cmp_coarse = ceval ? logic'($urandom % 2) : 1'bx;
    cmp_main   = meval ? logic'($urandom % 2) : 1'bx;
  end

  always @(posedge clk) begin
    #1;
    cmp_coarse = 1'bx;
    cmp_main   = 1'bx;
  end

  // sample every output in the middle of each half cycle once reset has been asserted
  bit reset_seen = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample();
    logic [76:0] outputs;
    outputs = {trk, tsh, ref_on, ceval, meval, cup, cdn, up, dn, fup, fdn, aux, rst, dout, dvalid};
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output bit %0d at %0.1f ns", i, $realtime);
      end
  endtask

  always @(clk) begin
    #(PERIOD / 4.0);
    if (reset_seen)
      sample();
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #5;
  endtask

  initial begin
    #2 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1 sample();
    cycles(5);
    rst_n = 1'b1;

    // back-to-back conversions
    cycles(4 * 18);

    // test mode with a short park, then idle
    test_en = 1'b1;
    cycles(18);
    cycles(20);
    start = 1'b0;
    cycles(30);
    test_en = 1'b0;
    start = 1'b1;

    // reset pulse inside a conversion, away from the clock edges
    cycles(11);
    #3 rst_n = 1'b0;
    #1 sample();
    #15 rst_n = 1'b1;
    cycles(3 * 18);
    start = 1'b0;
    cycles(30);

    $display("sar_control_reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
